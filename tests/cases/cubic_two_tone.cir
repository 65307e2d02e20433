Cubic transfer driven by two tones at -25 dBm each
* ------------------------------------------------------------------------------
* cubic_two_tone.cir    two-tone record of y = a1 x + a3 x^3
* ------------------------------------------------------------------------------

* Open-circuit amplitude of -25 dBm available from 50 ohm, and a3 that puts
* the intercept amplitude 50 times above it (compression 0.003 dB)
.param amplitude = 0.03556559
.param a1        = 1
.param a3        = -0.421637

vlo   mid 0    dc 0 sin(0 {amplitude} 2.44g)
vhi   in  mid  dc 0 sin(0 {amplitude} 2.48g)
bcub  out 0    v = {a1} * v(in) + {a3} * v(in) * v(in) * v(in)
rout  out 0    50

.control
set num_threads=1

* Internal steps of 0.25 ps keep linearize error near -110 dBc
tran 25p 25n 0 0.25p
linearize v(out)
write cubic_two_tone.raw
.endc

.end
