*-------------------------------------------------------------------------------
* package_model.sp  Bond wires, pad and ESD of the packaged benches
*-------------------------------------------------------------------------------
* Bond wires are ideal L and R. The kit's bondpad is empty, so the pad's
* 0.15 pF is an explicit capacitor to the chip ground. The chip ground leaves
* on two pads, VSS and VSS2, each 0.3 nH to the board (node 0).
.param lbond_rf=1n cpad=0.15p
.param lg_package={10.9n-lbond_rf}
.param lbond_vdd=1n rbond_vdd=0.1
.param lbond_gnd=0.3n rbond_gnd=0.05

.subckt lna_package rf pad supply vdd vss
Lrf     rf     pad    {lbond_rf}
Cpad    pad    vss    {cpad}
Xesdp   vdd    pad    vss  diodevdd_2kv
Xesdn   vdd    pad    vss  diodevss_2kv
Lvdd    supply vddb   {lbond_vdd}
Rvdd    vddb   vdd    {rbond_vdd}
Lgnd    vss    gndb   {lbond_gnd}
Rgnd    gndb   0      {rbond_gnd}
Lgndb   vss    gndc   {lbond_gnd}
Rgndb   gndc   0      {rbond_gnd}
.ends lna_package
