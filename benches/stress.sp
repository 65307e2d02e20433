* abb_linear_lna stress bench: one strong tone, largest voltages across M1, M2 and M3
*-------------------------------------------------------------------------------
* stress.sp  Terminal voltages of M1, M2 and M3 under one strong tone
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

.param vdd=1.2 lp=0 code=16 pin_dbm=-20 enable=1

* trim bits of the code
.include code_bits.sp
.param b4={bit(code,4)} b3={bit(code,3)} b2={bit(code,2)} b1={bit(code,1)} b0={bit(code,0)}

* open-circuit amplitude of the available power from 50 ohm
.param tone={sqrt(8*50*1e-3*pwr(10,pin_dbm/10))}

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
Xdut    rfin rfout vdd 0 iref en lp code4 code3 code2 code1 code0 lna

* KLU: at code 23 Sparse 1.3 runs four times as long, nearly all of it in the
* factorisation, and both give the same waveforms to a few nV.
.options klu

.control
* bias without the tone
op
let d_dc_v = v(xdut.d)
let x_dc_v = v(xdut.xstage.xcore.x)
let vcas_dc_v = v(xdut.xstage.vcas)
let g1_dc_v = v(xdut.g1)
print d_dc_v x_dc_v vcas_dc_v g1_dc_v

* Timing in tone periods: 64 points a period, 500 periods to settle, 50 to read.
* VCAS is the slowest node. Its 48 pF shifts under the tone with a time constant
* near 90 ns, and after 500 periods (205 ns) every peak lies within 1 mV of its
* value at 600 ns. The whole run is kept so that the post script can check it.
let period = 1/@vsrc[sin][2]
let step = period/64
let stop = 550*period
save v(xdut.d) v(xdut.g1) v(xdut.xstage.g3) v(xdut.xstage.s) v(xdut.xstage.vcas) v(xdut.xstage.xcore.x)
tran $&step $&stop 0 $&step
write stress v(xdut.d) v(xdut.g1) v(xdut.xstage.g3) v(xdut.xstage.s) v(xdut.xstage.vcas)
+ v(xdut.xstage.xcore.x)
.endc
.end
