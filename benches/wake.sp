* abb_linear_lna wake bench: lna_ctrl enables at a trim code in a receive mode, supply and M3 bias settling
*-------------------------------------------------------------------------------
* wake.sp  Wake-up from rx_en through lna_ctrl at one code
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

.param vdd=1.2 lp=0 cosim=0 rx_on=100n code=16

* stored trim bits of the code
.include code_bits.sp
.param t4={bit(code,4)} t3={bit(code,3)} t2={bit(code,2)} t1={bit(code,1)} t0={bit(code,0)}

* receive mode lp throughout, both stored codes at the code
.param lp_first={lp} lp_then={lp} lp_step=1u
.param u4={t4} u3={t3} u2={t2} u1={t1} u0={t0}

* held controller outputs of the operating points: zero while disabled
.param enable=0
.param b4={enable*t4} b3={enable*t3} b2={enable*t2} b1={enable*t1} b0={enable*t0}

*===============================================================================
* Supply, reference and controller
*===============================================================================
Vdd     vdd  0    {vdd}
Iref    vdd  iref 50u
.include control_pins.sp

*===============================================================================
* Source and load, no signal
*===============================================================================
Rsource rfin 0    50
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

* final values, EN and the code held
alterparam enable=1
reset
op
let idd_on = -i(vdd)
let v_iref_on = v(iref)
let v_g1_on = v(xdut.g1)
let v_g3_on = v(xdut.xstage.g3)
print idd_on v_iref_on v_g1_on v_g3_on
write wake_final i(vdd) v(xdut.xstage.g3) v(xdut.xstage.vb3) v(code4) v(code3) v(code2) v(code1) v(code0)

* controller from reset, rx_en rises at 100 ns
alterparam cosim=1
reset
option method=gear reltol=1e-4
save i(vdd) v(xdut.xstage.g3) v(xdut.xstage.vb3) v(vdd) v(rx_en) v(en) v(ready) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 1n 6.1u 0 2n
write wake_run i(vdd) v(xdut.xstage.g3) v(xdut.xstage.vb3) v(vdd) v(rx_en) v(en) v(ready)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
