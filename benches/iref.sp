* abb_linear_lna iref bench: M1 current from an ideal reference and a PMOS mirror
*-------------------------------------------------------------------------------
* iref.sp  M1 current from an ideal and a mirrored reference
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

* Code 0 turns M3 off, so the Ls current is M1's alone.
.param vdd=1.2 lp=0 enable=1 b4=0 b3=0 b2=0 b1=0 b0=0

*===============================================================================
* Supply and control pins
*===============================================================================
Vdd     vdd  0    {vdd}
Ven     ens  0    {vdd*enable}
Ren     ens  en   1k
.include code_pins.sp

*===============================================================================
* Ideal reference
*===============================================================================
Iideal  vdd  iref1 50u
Rsrc1   rfin1 0   50
Rload1  rfout1 0  50
Xideal  rfin1 rfout1 vdd 0 iref1 en lp code4 code3 code2 code1 code0 lna

*===============================================================================
* PMOS mirror reference, outside the IP
*===============================================================================
* A plain two-device mirror, as the chip would place it. Its output sits at
* VDD less the pin voltage while the diode sits at its own VSG, so its own
* channel-length error adds to the block's.
XMPd    pg   pg   vdd  vdd  sg13_lv_pmos w=20u l=2u ng=4     ; long, so its own error stays under 1%
XMPo    mo   pg   vdd  vdd  sg13_lv_pmos w=20u l=2u ng=4
Vpin    mo   iref2 0                                         ; reads the delivered current
Isink   pg   0    50u
Rsrc2   rfin2 0   50
Rload2  rfout2 0  50
Xmirror rfin2 rfout2 vdd 0 iref2 en lp code4 code3 code2 code1 code0 lna

.control
* both copies, one operating point
op
let i_m1_ideal_ma = i(l.xideal.xstage.xls.l1)*1e3
let i_m1_mirror_ma = i(l.xmirror.xstage.xls.l1)*1e3
let iref_error_pct = 100*(i_m1_mirror_ma/i_m1_ideal_ma - 1)
let i_ref_mirror_ua = i(vpin)*1e6
let v_iref = v(iref1)
let v_iref_mirror = v(iref2)
let v_x_ideal = v(xideal.xstage.xcore.x)
let v_x_mirror = v(xmirror.xstage.xcore.x)
print i_m1_ideal_ma i_m1_mirror_ma iref_error_pct i_ref_mirror_ua v_iref v_iref_mirror v_x_ideal v_x_mirror
.endc
.end
