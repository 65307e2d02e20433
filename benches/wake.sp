* abb_linear_lna wake bench: enable at code 16, supply and M3 gate settling
*-------------------------------------------------------------------------------
* wake.sp  Wake-up from EN at code 16
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

.param vdd=1.2 enable=1 b4=1 b3=0 b2=0 b1=0 b0=0
* EN level before the edge: 1 for the final operating point, 0 for the run
.param before=1

*===============================================================================
* Supply, reference and control pins
*===============================================================================
Vdd     vdd  0    {vdd}
Iref    vdd  iref 50u
Ven     ens  0    pwl(0 {vdd*before} 100n {vdd*before} 100.1n {vdd})
Ren     ens  en   1k
.include code_pins.sp

*===============================================================================
* Source and load, no signal
*===============================================================================
Rsource rfin 0    50
Rload   rfout 0   50
Xdut    rfin rfout vdd 0 iref en code4 code3 code2 code1 code0 lna

.control
* power-down operating point
alterparam before=0
reset
op
let idd_off = -i(vdd)
let v_iref_off = v(iref)
let v_g1_off = v(xdut.g1)
let v_g3_off = v(xdut.xstage.g3)
print idd_off v_iref_off v_g1_off v_g3_off

* final values, enabled
alterparam before=1
reset
op
let idd_on = -i(vdd)
let v_iref_on = v(iref)
let v_g1_on = v(xdut.g1)
let v_g3_on = v(xdut.xstage.g3)
print idd_on v_iref_on v_g1_on v_g3_on
write wake_final i(vdd) v(xdut.xstage.g3)

* EN rises at 100 ns
alterparam before=0
reset
option method=gear reltol=1e-4
save i(vdd) v(xdut.xstage.g3)
tran 1n 6.1u 0 2n
write wake_run i(vdd) v(xdut.xstage.g3)
.endc
.end
