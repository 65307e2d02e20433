* abb_linear_lna mode bench: a receive mode change through lna_ctrl, supply and M3 bias settling
*-------------------------------------------------------------------------------
* mode.sp  Receive mode change while receiving, at one code of each mode
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

* lp is the mode changed into; the receive starts in the other one
.param vdd=1.2 lp=1 cosim=0 rx_on=100n lp_step=3u code=5 code_lp=5

* stored codes of the full and low-power modes
.include code_bits.sp
.param t4={bit(code,4)} t3={bit(code,3)} t2={bit(code,2)} t1={bit(code,1)} t0={bit(code,0)}
.param u4={bit(code_lp,4)} u3={bit(code_lp,3)} u2={bit(code_lp,2)} u1={bit(code_lp,1)} u0={bit(code_lp,0)}
.param lp_first={1-lp} lp_then={lp}

* held controller outputs of the final operating point: mode lp and its code
.param enable=1
.param b4={lp*u4+(1-lp)*t4} b3={lp*u3+(1-lp)*t3} b2={lp*u2+(1-lp)*t2}
.param b1={lp*u1+(1-lp)*t1} b0={lp*u0+(1-lp)*t0}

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
* final values, the new mode and its code held
op
let idd_mode = -i(vdd)
let v_vb3_mode = v(xdut.xstage.vb3)
let v_g3_mode = v(xdut.xstage.g3)
print idd_mode v_vb3_mode v_g3_mode
write mode_final i(vdd) v(xdut.xstage.g3) v(xdut.xstage.vb3)

* controller from reset, rx_en at 100 ns, the mode request changes at lp_step
alterparam cosim=1
reset
option method=gear reltol=1e-4
save i(vdd) v(xdut.xstage.g3) v(xdut.xstage.vb3) v(vdd) v(lp) v(ready)
tran 1n 6.1u 0 2n
write mode_run i(vdd) v(xdut.xstage.g3) v(xdut.xstage.vb3) v(vdd) v(lp) v(ready)
.endc
.end
