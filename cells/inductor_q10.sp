*-------------------------------------------------------------------------------
* inductor_q10.sp  Lumped inductor, Q of 10 at 2.44 GHz
*-------------------------------------------------------------------------------
* The kit has no inductor model, so the coil is an ideal L with the series
* loss that gives Q = 10 at the band centre. It lies outside the drawn core.

.subckt inductor_q10 a b l=1n
.param q=10 f_q=2.44e9
L1 a m {l}
R1 m b {2*3.14159265*f_q*l/q}
.ends inductor_q10
