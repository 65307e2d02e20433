*-------------------------------------------------------------------------------
* lna.sp  abb_linear_lna top: matching network around the core
*-------------------------------------------------------------------------------
* Needs inductor_q10.sp and lna_core.sp included ahead of it.

*===============================================================================
* M1 stage: core with degeneration, load, bias feeds and decoupling
*===============================================================================
.subckt lna_stage d g1 vdd vss iref en lp code4 code3 code2 code1 code0
XCex    g1    s           cap_cmim     w=7u l=7u        ; 80 fF, with M3's gate it sets the input Q
XLs     s     vss         inductor_q10 l=0.545n         ; gm Ls / C = 50 ohm
XLd     vtank d           inductor_q10 l=2.2n           ; tunes M2's 1.5 pF on D
XRsn    d     dsn   vss   rsil         w=1u l=14u      ; 100 ohm snubber
XCsn    dsn   vss         cap_cmim     w=9.9u l=9.9u   ; 0.15 pF, damps D above the band
XRB1    g1    vb1   vss   rsil         w=0.5u l=360u    ; 4.9 kohm gate feed

* M3 coupling
XCc     g1    g3          cap_cmim     w=25.6u l=25.6u  ; 1 pF
XR3     g3    vb3   vss   rsil         w=0.5u l=360u

* bias decoupling
XCb1    vb1   vss         cap_cmim     w=36u l=36u      ; 2 pF, filters the bias noise
XCb3    vb3   vss         cap_cmim     w=58u l=58u      ; 5 pF, holds VB3 at the tone spacing
XCcas   vcas  vss         cap_cmim     w=180u l=180u    ; 48 pF, holds VCAS at the tone spacing
XCvdd   vdd   vss         cap_cmim     w=80u l=80u      ; 10 pF

* tank return and supply damping
* Ld returns to 96 pF with no resistor in series, so the tank keeps its Q.
* The damping rsil sits in the feed from the VDD pad, where only supply
* current flows. With the 1 nH supply bond it holds the resonance near
* 0.5 GHz at a Q of about 1.5, and Ld's 6 mA drops about 17 mV across it.
* 90 um of width keeps that current within the rsil's 0.1 mA/um.
XRdec   vdd   vtank vss   rsil         w=90u l=32u      ; 2.6 ohm at 27 C, 1.8 to 3.5 ohm over the corners
XCdec1  vtank vss         cap_cmim     w=180u l=180u    ; 48 pF
XCdec2  vtank vss         cap_cmim     w=180u l=180u    ; 48 pF

Xcore   d g1 g3 s iref vb1 vb3 vcas en lp code4 code3 code2 code1 code0 vdd vss lna_core
.ends lna_stage

*===============================================================================
* Input match and output tap
*===============================================================================
.subckt lna rfin rfout vdd vss iref en lp code4 code3 code2 code1 code0 lg=10.9n
XCin    rfin  a           cap_cmim     w=51u l=51u      ; 4 pF DC block
XLg     a     g1          inductor_q10 l={lg}           ; resonates Cgs + Cex, less any bond
XC1     d     rfout       cap_cmim     w=25.6u l=25.6u  ; 1 pF series
XC2     rfout vss         cap_cmim     w=13u l=13u      ; 0.26 pF shunt
XRo     rfout vss   vss   rsil         w=0.5u l=72u     ; 1 kohm, DC path and low-band loss

Xstage  d g1 vdd vss iref en lp code4 code3 code2 code1 code0 lna_stage
.ends lna
