* abb_linear_lna touchstone bench: S-parameters at one code, ideal and packaged
*-------------------------------------------------------------------------------
* touchstone.sp  S-parameters of the Touchstone views at one code
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp
.include package_model.sp

.param vdd=1.2 lp=0 enable=1 code=16

* trim bits of the code
.include code_bits.sp
.param b4={bit(code,4)} b3={bit(code,3)} b2={bit(code,2)} b1={bit(code,1)} b0={bit(code,0)}

*===============================================================================
* Supply, reference and control pins
*===============================================================================
Vdd     vdd  0    {vdd}
Ven     ens  0    {vdd*enable}
Ren     ens  en   1k
.include code_pins.sp

*===============================================================================
* Ideal copy, 50 ohm ports at the pins
*===============================================================================
Vport1  rfin1  0      dc 0 ac 1 portnum 1 z0 50
Vport2  rfout1 0      dc 0 portnum 2 z0 50
Iref1   vdd    iref1  50u
Xideal  rfin1 rfout1 vdd 0 iref1 en lp code4 code3 code2 code1 code0 lna

*===============================================================================
* Packaged copy, load on chip
*===============================================================================
Vport3  rfin3  0      dc 0 ac 1 portnum 3 z0 50
Xpkg3   rfin3  pad3   vdd  vdd3 gnd3 lna_package
Iref3   vdd3   iref3  50u
Vport4  rfout3 gnd3   dc 0 portnum 4 z0 50
Xpackage pad3 rfout3 vdd3 gnd3 iref3 en lp code4 code3 code2 code1 code0 lna lg={lg_package}

.options sparse

.control
* the band sweep's 2 MHz step puts 2.402, 2.44 and 2.48 GHz on its grid
sp dec 40 0.1e9 10e9
write wide s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
sp lin 40 2.402e9 2.480e9
write band s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
.endc
.end
