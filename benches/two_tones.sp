*-------------------------------------------------------------------------------
* two_tones.sp  Two tones from 50 ohm into the lna, 50 ohm load
*-------------------------------------------------------------------------------
* The including deck sets tone_lo and tone_hi (open-circuit amplitudes) and
* f_lo and f_hi as parameters, and the supply, reference and code pins.
Vlo     src  0    dc 0 sin(0 {tone_lo} {f_lo})
Vhi     src2 src  dc 0 sin(0 {tone_hi} {f_hi})
Rsource src2 rfin 50
Rload   rfout 0   50
Xdut    rfin rfout vdd 0 iref en lp code4 code3 code2 code1 code0 lna
