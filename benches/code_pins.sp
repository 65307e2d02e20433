*-------------------------------------------------------------------------------
* code_pins.sp  Trim code pins driven through 1 kohm
*-------------------------------------------------------------------------------
* The including deck sets vdd and the bits b4 to b0 (1 or 0) as parameters.
Vb4     c4s  0    {vdd*b4}
Vb3     c3s  0    {vdd*b3}
Vb2     c2s  0    {vdd*b2}
Vb1     c1s  0    {vdd*b1}
Vb0     c0s  0    {vdd*b0}
Rb4     c4s  code4 1k
Rb3     c3s  code3 1k
Rb2     c2s  code2 1k
Rb1     c1s  code1 1k
Rb0     c0s  code0 1k

* receive mode, lp = 1 for low-power receive
Vlp     lps  0    {vdd*lp}
Rlp     lps  lp   1k
