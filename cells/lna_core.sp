*-------------------------------------------------------------------------------
* lna_core.sp  LNA core: input devices, cascode, bias and trim
*-------------------------------------------------------------------------------
.include trim_dac.sp

.subckt lna_core d g1 g3 s iref vb3 vcas en code4 code3 code2 code1 code0 vdd vss

*===============================================================================
* Signal path
*===============================================================================
* M1 sits past its own g3 zero at about 125 uA/um, so its g3 is negative.
* L = 0.2 um cuts the drain-voltage cross terms that limit the trim at 0.13 um.
XM1     x    g1   s    vss  sg13_lv_nmos w=48u  l=0.2u  ng=24    ; 6 mA, gm about 24 mS
XM2     d    vcas x    vss  sg13_lv_nmos w=768u l=0.13u ng=96    ; wide, so X barely swings
XM3     x    g3   s    vss  sg13_lv_nmos w=96u  l=0.13u ng=24    ; 0.2 mA at the tt best code

*===============================================================================
* M1 mirror
*===============================================================================
XMB     iref iref vss  vss  sg13_lv_nmos w=0.4u l=0.2u  ng=1     ; 1:120 of M1 from 50 uA

*===============================================================================
* Cascode bias
*===============================================================================
* VCAS is a replica of VGS2 stacked on MC1, which holds X near 0.5 V.
XMN2    pc   iref vss  vss  sg13_lv_nmos w=0.5u l=0.2u  ng=1     ; about 60 uA, 1.25 times MB
XMP1    pc   pc   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u  ng=2     ; low VDSAT, so VCAS can near VDD
XMP2    vcas pc   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u  ng=2
XMC2    vcas vcas nc   vss  sg13_lv_nmos w=6.4u l=0.13u ng=1     ; near M2 density
XMC1    nc   nc   vss  vss  sg13_lv_nmos w=3u   l=0.2u  ng=1     ; VGS near 0.5 V sets X

*===============================================================================
* M3 bias
*===============================================================================
XMD     vb3  vb3  vss  vss  sg13_lv_nmos w=12u  l=0.13u ng=3     ; 1:8 of M3, common centroid
Xdac    vb3  iref en code4 code3 code2 code1 code0 vdd vss trim_dac

*===============================================================================
* Power-down
*===============================================================================
XMenp   enb  en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1     ; EN inverter
XMenn   enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMoff1  iref enb  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1     ; IREF keeps its path here, 17 mV
XMoff3  vb3  enb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1     ; only leakage to sink
XMoffc  vcas enb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1     ; pulls VCAS to VSS
XMoffp  pc   en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1     ; holds MP1 and MP2 off

*===============================================================================
* Estimated wire loads, removed once the core is drawn
*===============================================================================
XCwd    d    vss  cparasitic c=20f
XCwx    x    vss  cparasitic c=30f
XCwg1   g1   vss  cparasitic c=15f
XCwg3   g3   vss  cparasitic c=10f
XCws    s    vss  cparasitic c=20f
.ends lna_core
