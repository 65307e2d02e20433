* abb_linear_lna rx bench: one -25 dBm tone at code 31 once lna_ctrl is ready
*-------------------------------------------------------------------------------
* rx.sp  Transient gain and power at code 31 through lna_ctrl
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

.param vdd=1.2 lp=0 cosim=0 rx_on=100n
.param t4=1 t3=1 t2=1 t1=1 t0=1
* receive mode lp throughout, both stored codes at 31
.param lp_first={lp} lp_then={lp} lp_step=1u
.param u4=1 u3=1 u2=1 u1=1 u0=1
* held controller outputs of the operating points
.param enable=0 b4=0 b3=0 b2=0 b1=0 b0=0
* -25 dBm available from 50 ohm: 35.57 mV open-circuit amplitude
.param tone=35.57m tone_on=2u

*===============================================================================
* Supply, reference and controller
*===============================================================================
Vdd     vdd  0    {vdd}
Iref    vdd  iref 50u
.include control_pins.sp

*===============================================================================
* Source and load
*===============================================================================
Vsrc    src  0    dc 0 sin(0 {tone} 2.44e9 {tone_on})
Rsource src  rfin 50
Rload   rfout 0   50
Xdut    rfin rfout vdd 0 iref en lp code4 code3 code2 code1 code0 lna

.control
* power-down operating point, controller outputs held as after reset
op
let idd_off = -i(vdd)
let v_iref_off = v(iref)
let v_g1_off = v(xdut.g1)
let v_g3_off = v(xdut.xstage.g3)
print idd_off v_iref_off v_g1_off v_g3_off

* EN and code 31 held
alterparam enable=1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let idd_on = -i(vdd)
let v_iref_on = v(iref)
let v_g1_on = v(xdut.g1)
let v_g3_on = v(xdut.xstage.g3)
print idd_on v_iref_on v_g1_on v_g3_on

* Controller from reset, rx_en at 100 ns and ready near 1.86 us. The bias
* settles under steps of up to 1 ns, and from 2 us the truncation error of the
* tone sets the step. reltol is 1e-5 to hold that step near 3 ps, because at
* 1e-4 the gain reads 0.06 dB low. The tone gets 5 ns to settle and 25 ns on
* the 40 MHz grid, and the record starts at 2 us. The tone's amplitude is
* within 0.002 dB of its 20 ns value from 4 ns on (runs/bench_cost.md).
alterparam cosim=1
reset
option method=gear reltol=1e-5
save v(rfout) v(vdd) i(vdd) v(en) v(code4) v(code3) v(code2) v(code1) v(code0) v(ready)
tran 12.5p 2.03u 2u 1n
linearize v(rfout) v(vdd) i(vdd) v(en) v(code4) v(code3) v(code2) v(code1) v(code0) v(ready)
write rx v(rfout) v(vdd) i(vdd) v(en) v(code4) v(code3) v(code2) v(code1) v(code0) v(ready)
.endc
.end
