*-------------------------------------------------------------------------------
* lna.sp  abb_linear_lna top: matching network around the core
*-------------------------------------------------------------------------------
* Needs inductor_q10.sp and lna_core.sp included ahead of it.

*===============================================================================
* M1 stage: core with degeneration, load, bias feeds and decoupling
*===============================================================================
.subckt lna_stage d g1 vdd vss iref en code4 code3 code2 code1 code0
XCex    g1    s           cap_cmim     w=11u l=11u      ; 0.19 pF, sets the input Q
XLs     s     vss         inductor_q10 l=0.545n         ; gm Ls / C = 50 ohm
XLd     vdd   d           inductor_q10 l=2.2n
XRsn    d     dsn   vss   rsil         w=1u l=14u      ; 100 ohm snubber
XCsn    dsn   vss         cap_cmim     w=9.9u l=9.9u   ; 0.15 pF, damps D above the band
XRB1    g1    vb1   vss   rsil         w=0.5u l=360u    ; 4.9 kohm gate feed

* M3 coupling
XCc     g1    g3          cap_cmim     w=25.6u l=25.6u  ; 1 pF
XR3     g3    vb3   vss   rsil         w=0.5u l=360u

* decoupling
XCb1    vb1   vss         cap_cmim     w=36u l=36u      ; 2 pF, filters the bias noise
XCb3    vb3   vss         cap_cmim     w=58u l=58u      ; 5 pF, holds VB3 at the tone spacing
XCcas   vcas  vss         cap_cmim     w=180u l=180u    ; 48 pF, holds VCAS at the tone spacing
XCvdd   vdd   vss         cap_cmim     w=80u l=80u      ; 10 pF

* supply decoupling, damped against the supply bond
* 96 pF puts the 1 nH supply bond's resonance near 0.5 GHz, where the stage
* has no gain, and 2 ohm in series holds its Q near 1.5 (sqrt(L/C) = 3.2 ohm).
XCdec1  vdd   vdec        cap_cmim     w=180u l=180u    ; 48 pF
XCdec2  vdd   vdec        cap_cmim     w=180u l=180u    ; 48 pF
XRdec   vdec  vss   vss   rsil         w=14u l=4u       ; 2 ohm damping

Xcore   d g1 g3 s iref vb1 vb3 vcas en code4 code3 code2 code1 code0 vdd vss lna_core
.ends lna_stage

*===============================================================================
* Input match and output tap
*===============================================================================
.subckt lna rfin rfout vdd vss iref en code4 code3 code2 code1 code0 lg=10.9n
XCin    rfin  a           cap_cmim     w=51u l=51u      ; 4 pF DC block
XLg     a     g1          inductor_q10 l={lg}           ; resonates Cgs + Cex, less any bond
XC1     d     rfout       cap_cmim     w=25.6u l=25.6u  ; 1 pF series
XC2     rfout vss         cap_cmim     w=13u l=13u      ; 0.26 pF shunt
XRo     rfout vss   vss   rsil         w=0.5u l=72u     ; 1 kohm, DC path and low-band loss

Xstage  d g1 vdd vss iref en code4 code3 code2 code1 code0 lna_stage
.ends lna
