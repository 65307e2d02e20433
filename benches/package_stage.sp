* abb_linear_lna packaged stage bench: stability of M1's stage on bond wires
*-------------------------------------------------------------------------------
* package_stage.sp  mu of M1's stage, packaged and ideal
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

.param vdd=1.2 lp=0 enable=1 b4=1 b3=0 b2=0 b1=0 b0=0
* copy in the netlist: 1 board ground, 2 chip ground, 3 ideal
.param copy=1

*===============================================================================
* Package
*===============================================================================
* Bond wires are ideal L and R. The chip ground leaves on two pads, VSS and
* VSS2, each 0.3 nH to the board.
.param lbond_vdd=1n rbond_vdd=0.1
.param lbond_gnd=0.3n rbond_gnd=0.05

*===============================================================================
* Supply, reference and control pins
*===============================================================================
Vdd     vdd  0    {vdd}
Ven     ens  0    {vdd*enable}
Ren     ens  en   1k
.include code_pins.sp

* Each sp run solves every copy in the netlist and its own operating point
* first, so the netlist holds one copy at a time.
.if (copy == 1)
*===============================================================================
* Packaged M1 stage, ports at G1 and D on the board ground
*===============================================================================
Vport1  p1     0      dc 0 ac 1 portnum 1 z0 50
Vport2  p2     0      dc 0 portnum 2 z0 50
Cblk1   p1     g1st   10n
Cblk2   p2     dst    10n
Lvdd1   vdd    vddb1  {lbond_vdd}
Rvdd1   vddb1  vdd1   {rbond_vdd}
Lgnd1   gnd1   gndb1  {lbond_gnd}
Rgnd1   gndb1  0      {rbond_gnd}
Lgnd1b  gnd1   gndc1  {lbond_gnd}
Rgnd1b  gndc1  0      {rbond_gnd}
Iref1   vdd1   iref1  50u
Xst     dst g1st vdd1 gnd1 iref1 en lp code4 code3 code2 code1 code0 lna_stage

.elseif (copy == 2)
*===============================================================================
* Packaged M1 stage, input port on the board, output port on the chip ground
*===============================================================================
Vport3  p3     0      dc 0 portnum 1 z0 50
Vport4  p4     gnd2   dc 0 portnum 2 z0 50
Cblk3   p3     g1ch   10n
Cblk4   p4     dch    10n
Lvdd2   vdd    vddb2  {lbond_vdd}
Rvdd2   vddb2  vdd2   {rbond_vdd}
Lgnd2   gnd2   gndb2  {lbond_gnd}
Rgnd2   gndb2  0      {rbond_gnd}
Lgnd2b  gnd2   gndc2  {lbond_gnd}
Rgnd2b  gndc2  0      {rbond_gnd}
Iref2   vdd2   iref2  50u
Xch     dch g1ch vdd2 gnd2 iref2 en lp code4 code3 code2 code1 code0 lna_stage

.else
*===============================================================================
* Ideal M1 stage, as in the ac bench
*===============================================================================
Vport5  p5     0      dc 0 portnum 1 z0 50
Vport6  p6     0      dc 0 portnum 2 z0 50
Cblk5   p5     g1id   10n
Cblk6   p6     did    10n
Iref5   vdd    iref5  50u
Xid     did g1id vdd 0 iref5 en lp code4 code3 code2 code1 code0 lna_stage
.endif

* Plain Newton from zero stalls on the trim DAC's mirror gate even with
* itl1 = 1000, and that net is named apart in the schematic and the extracted
* core, so no nodeset serves both. Gmin stepping at once takes 64 iterations
* where the failed start and the stepping took 164.
.options noopiter

.control
* supply of the corner, for the code pins
let vdd_set = @vdd[dc]
set supply = "$&vdd_set"

* codes 0, 16 and 31 on each copy, set without a reset
foreach copy 1 2 3
  if $copy > 1
    alterparam copy=$copy
    reset
  end
  foreach code 0 16 31
    if $code = 0
      alter vb4 dc = 0
    else
      alter vb4 dc = $supply
    end
    foreach bit 3 2 1 0
      if $code = 31
        alter vb$bit dc = $supply
      else
        alter vb$bit dc = 0
      end
    end
    if $copy = 1
      sp dec 40 0.1e9 10e9
      write stage_$code s_1_1 s_2_1 s_1_2 s_2_2
    end
    if $copy = 2
      sp dec 40 0.1e9 10e9
      write chip_$code s_1_1 s_2_1 s_1_2 s_2_2
    end
    * the ac bench covers the ideal stage up to 10 GHz
    if $copy = 3
      sp dec 40 10e9 40e9
      write ideal_$code s_1_1 s_2_1 s_1_2 s_2_2
    end
  end
end
.endc
.end
