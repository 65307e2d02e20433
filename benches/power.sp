* abb_linear_lna power bench: receive supply power at a held code and at code 31
*-------------------------------------------------------------------------------
* power.sp  Receive power from the operating point at two codes
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

* IREF is drawn from VDD, as in the rx bench, so it counts in the power.
.param vdd=1.2 lp=0 code=16
.include code_bits.sp
.param b4={bit(code,4)} b3={bit(code,3)} b2={bit(code,2)} b1={bit(code,1)} b0={bit(code,0)}

*===============================================================================
* Supply, reference and pins
*===============================================================================
Vdd     vdd  0    {vdd}
Iref    vdd  iref 50u
Ven     en   0    {vdd}
.include code_pins.sp
Rsource rfin 0    50
Rload   rfout 0   50
Xdut    rfin rfout vdd 0 iref en lp code4 code3 code2 code1 code0 lna

.control
* the held code
op
let power_held_mw = -i(vdd)*v(vdd)*1e3
print power_held_mw

* code 31
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let power_code31_mw = -i(vdd)*v(vdd)*1e3
print power_code31_mw
.endc
.end
