* abb_linear_lna rx bench: one -25 dBm tone at code 31, transient
*-------------------------------------------------------------------------------
* rx.sp  Transient gain and receive power at code 31
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

.param vdd=1.2 enable=1 b4=1 b3=1 b2=1 b1=1 b0=1
* -25 dBm available from 50 ohm: 35.57 mV open-circuit amplitude
.param tone=35.57m

*===============================================================================
* Supply, reference and control pins
*===============================================================================
Vdd     vdd  0    {vdd}
Iref    vdd  iref 50u
Ven     ens  0    {vdd*enable}
Ren     ens  en   1k
.include code_pins.sp

*===============================================================================
* Source and load
*===============================================================================
Vsrc    src  0    dc 0 sin(0 {tone} 2.44e9)
Rsource src  rfin 50
Rload   rfout 0   50
Xdut    rfin rfout vdd 0 iref en code4 code3 code2 code1 code0 lna

.control
* power-down operating point
alterparam enable=0
reset
op
let idd_off = -i(vdd)
let v_iref_off = v(iref)
let v_g1_off = v(xdut.g1)
let v_g3_off = v(xdut.xstage.g3)
print idd_off v_iref_off v_g1_off v_g3_off
alterparam enable=1
reset
op
let idd_on = -i(vdd)
let v_iref_on = v(iref)
let v_g1_on = v(xdut.g1)
let v_g3_on = v(xdut.xstage.g3)
print idd_on v_iref_on v_g1_on v_g3_on

* 20 ns to settle, then 25 ns on the 40 MHz grid
option method=gear reltol=1e-4
save v(rfout) v(vdd) i(vdd)
tran 12.5p 45n 20n 2p
linearize v(rfout) v(vdd) i(vdd)
write rx v(rfout) v(vdd) i(vdd)
.endc
.end
