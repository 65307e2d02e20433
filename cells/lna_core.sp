*-------------------------------------------------------------------------------
* lna_core.sp  LNA core: input devices, cascode, bias and trim
*-------------------------------------------------------------------------------
.include trim_dac.sp

.subckt lna_core d g1 g3 s iref vb1 vb3 vcas en lp code4 code3 code2 code1 code0 vdd vss

*===============================================================================
* Signal path
*===============================================================================
* M1 sits past its own g3 zero at about 125 uA/um, so its g3 is negative.
* L = 0.15 um keeps VDSAT low enough for 0.15 V of margin at 1.08 V, 85 C.
XM1     x    g1   s    vss  sg13_lv_nmos w=48u  l=0.15u ng=24    ; 6 mA, VDSAT 0.35 V at ss_hot
XM2     d    vcas x    vss  sg13_lv_nmos w=1536u l=0.13u ng=192  ; low VGS leaves X room under VCAS at 1.08 V
XM3     x    g3   s    vss  sg13_lv_nmos w=192u l=0.13u ng=48    ; g3 peak twice M1's, so the first null stays deep at ff

*===============================================================================
* Reference and M1 mirror
*===============================================================================
* IREF lands on a long, low-density diode, so the pin sits near 0.5 V and an
* outside PMOS mirror keeps its current at 1.08 V. A PMOS copy feeds MB.
XMR     iref iref vss  vss  sg13_lv_nmos w=14u  l=1u    ng=14    ; pin diode
XMN1    n1   iref vss  vss  sg13_lv_nmos w=4u   l=1u    ng=4     ; 14.3 uA, all that low-power receive keeps
XMN1f   n1f  iref vss  vss  sg13_lv_nmos w=10u  l=1u    ng=10    ; 35.7 uA more in full receive
XMen1   p1   en   n1   vss  sg13_lv_nmos w=2u   l=0.13u ng=1     ; cuts the copy in power-down
XMen1f  p1   enf  n1f  vss  sg13_lv_nmos w=2u   l=0.13u ng=1     ; cuts the full-mode slice
XMP3    p1   p1   vdd  vdd  sg13_lv_pmos w=80u  l=2u    ng=16    ; weak inversion, so MP4 works with 0.15 V
XMP4    vb1  p1   vdd  vdd  sg13_lv_pmos w=80u  l=2u    ng=16
XMB     vb1  vb1  vss  vss  sg13_lv_nmos w=0.4u l=0.15u ng=1     ; 1:120 of M1

*===============================================================================
* Cascode bias
*===============================================================================
* VCAS is a replica of VGS2 stacked on MC1. At 1.08 V MP2 runs out of room
* and VCAS rides just under VDD.
XMN2    pc   vb1  vss  vss  sg13_lv_nmos w=0.5u l=0.2u  ng=1     ; about 60 uA
XMN2l   nl   vb1  vss  vss  sg13_lv_nmos w=1u   l=0.2u  ng=2     ; twice XMN2, on in low-power receive
XMlp    pc   lp   nl   vss  sg13_lv_nmos w=2u   l=0.13u ng=1     ; so VCAS still slews at full current
XMP1    pc   pc   vdd  vdd  sg13_lv_pmos w=24u  l=0.5u  ng=6     ; low VDSAT, so VCAS can near VDD
XMP2    vcas pc   vdd  vdd  sg13_lv_pmos w=24u  l=0.5u  ng=6
XMC2    vcas vcas nc   vss  sg13_lv_nmos w=6.4u l=0.13u ng=1     ; twice M2's density
XMC1    nc   nc   vss  vss  sg13_lv_nmos w=1u   l=0.2u  ng=1     ; near M1's density, so X follows its VDSAT

*===============================================================================
* M3 bias
*===============================================================================
XMD     vb3  vb3  vss  vss  sg13_lv_nmos w=128u l=0.13u ng=32    ; 2:3 of M3 in common centroid, sets the DAC step
Xdac    vb3  vb1  en code4 code3 code2 code1 code0 vdd vss trim_dac

*===============================================================================
* Power-down
*===============================================================================
XMenp   enb  en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1     ; EN inverter
XMenn   enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* full-mode slice enable, enf = en and not lp
XMfp1   fm   enb  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMfp2   enf  lp   fm   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMfn1   enf  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMfn2   enf  lp   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMoff1  vb1  enb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1     ; pulls VB1 to VSS
XMoffq  p1   en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1     ; holds MP3 and MP4 off
XMoff3  vb3  enb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1     ; only leakage to sink
XMoffc  vcas enb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1     ; pulls VCAS to VSS
XMoffp  pc   en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1     ; holds MP1 and MP2 off

.ends lna_core
