*-------------------------------------------------------------------------------
* trim_dac.sp  5-bit binary current DAC for the M3 bias
*-------------------------------------------------------------------------------
* Each bit steers 2^k PMOS units of about 1.7 uA into iout. Code 0 gives no
* current, so M3 is off.

.subckt trim_dac iout vb1 en code4 code3 code2 code1 code0 vdd vss

* reference, about 43 uA into 25 units
XMref   pg   vb1  vss  vss  sg13_lv_nmos w=0.33u l=0.2u ng=1    ; narrow, so slow parts get the finer step
XMpr    pg   pg   vdd  vdd  sg13_lv_pmos w=25u  l=1u   ng=25     ; 25 units
XMpen   pg   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1     ; rail to VDD in power-down

* unit sources, long L for matching and output resistance
XMu0    n0   pg   vdd  vdd  sg13_lv_pmos w=1u   l=1u   ng=1
XMu1    n1   pg   vdd  vdd  sg13_lv_pmos w=2u   l=1u   ng=2
XMu2    n2   pg   vdd  vdd  sg13_lv_pmos w=4u   l=1u   ng=4
XMu3    n3   pg   vdd  vdd  sg13_lv_pmos w=8u   l=1u   ng=8
XMu4    n4   pg   vdd  vdd  sg13_lv_pmos w=16u  l=1u   ng=16

* series switches, on while the bit is high
XMs0    iout cb0  n0   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1     ; widths follow the bit current
XMs1    iout cb1  n1   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMs2    iout cb2  n2   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XMs3    iout cb3  n3   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
XMs4    iout cb4  n4   vdd  sg13_lv_pmos w=8u   l=0.13u ng=4

* code-0 hold: five series devices pull iout to VSS while every bit is low,
* so M3's gate never floats on the switches' leakage
XMz4    iout cb4  z3   vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMz3    z3   cb3  z2   vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMz2    z2   cb2  z1   vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMz1    z1   cb1  z0   vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMz0    z0   cb0  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1

* bit inverters
XMip0   cb0  code0 vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1     ; minimum inverters, static pins
XMin0   cb0  code0 vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMip1   cb1  code1 vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMin1   cb1  code1 vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMip2   cb2  code2 vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMin2   cb2  code2 vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMip3   cb3  code3 vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMin3   cb3  code3 vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMip4   cb4  code4 vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMin4   cb4  code4 vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends trim_dac
