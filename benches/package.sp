* abb_linear_lna packaged ac bench: S-parameters, stability and noise on bond wires
*-------------------------------------------------------------------------------
* package.sp  S-parameters, mu and NF through the package
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

.param vdd=1.2 enable=1 b4=1 b3=0 b2=0 b1=0 b0=0

*===============================================================================
* Package
*===============================================================================
* Bond wires are ideal L and R. The kit's bondpad is empty, so the pad's
* 0.15 pF is an explicit capacitor to the chip ground.
.param lbond_rf=1n cpad=0.15p
.param lg_package={10.9n-lbond_rf}
.param lbond_vdd=1n rbond_vdd=0.1
.param lbond_gnd=0.3n rbond_gnd=0.05

*===============================================================================
* Supply, reference and control pins
*===============================================================================
Vdd     vdd  0    {vdd}
Ven     ens  0    {vdd*enable}
Ren     ens  en   1k
.include code_pins.sp

*===============================================================================
* Packaged S-parameter copy, load on chip
*===============================================================================
Vport1  rfin1  0      dc 0 ac 1 portnum 1 z0 50
Lrf1    rfin1  pad1   {lbond_rf}
Cpad1   pad1   gnd1   {cpad}
Xesdp1  vdd1   pad1   gnd1 diodevdd_2kv
Xesdn1  vdd1   pad1   gnd1 diodevss_2kv
Lvdd1   vdd    vddb1  {lbond_vdd}
Rvdd1   vddb1  vdd1   {rbond_vdd}
Lgnd1   gnd1   gndb1  {lbond_gnd}
Rgnd1   gndb1  0      {rbond_gnd}
Iref1   vdd1   iref1  50u
Vport2  rfout1 gnd1   dc 0 portnum 2 z0 50
Xsp     pad1 rfout1 vdd1 gnd1 iref1 en code4 code3 code2 code1 code0 lna lg={lg_package}

*===============================================================================
* Packaged M1 stage, ports at G1 and D on the board ground
*===============================================================================
Vport3  p3     0      dc 0 portnum 3 z0 50
Vport4  p4     0      dc 0 portnum 4 z0 50
Cblk3   p3     g1st   10n
Cblk4   p4     dst    10n
Lvdd3   vdd    vddb3  {lbond_vdd}
Rvdd3   vddb3  vdd3   {rbond_vdd}
Lgnd3   gnd3   gndb3  {lbond_gnd}
Rgnd3   gndb3  0      {rbond_gnd}
Iref3   vdd3   iref3  50u
Xst     dst g1st vdd3 gnd3 iref3 en code4 code3 code2 code1 code0 lna_stage

*===============================================================================
* Ideal M1 stage, as in the ac bench
*===============================================================================
Vport5  p5     0      dc 0 portnum 5 z0 50
Vport6  p6     0      dc 0 portnum 6 z0 50
Cblk5   p5     g1id   10n
Cblk6   p6     did    10n
Iref5   vdd    iref5  50u
Xid     did g1id vdd 0 iref5 en code4 code3 code2 code1 code0 lna_stage

*===============================================================================
* Packaged noise copy, source and load resistors by name
*===============================================================================
Vsrc    src    0      dc 0 ac 1
Rsource src    rfin2  50
Lrf2    rfin2  pad2   {lbond_rf}
Cpad2   pad2   gnd2   {cpad}
Xesdp2  vdd2   pad2   gnd2 diodevdd_2kv
Xesdn2  vdd2   pad2   gnd2 diodevss_2kv
Lvdd2   vdd    vddb2  {lbond_vdd}
Rvdd2   vddb2  vdd2   {rbond_vdd}
Lgnd2   gnd2   gndb2  {lbond_gnd}
Rgnd2   gndb2  0      {rbond_gnd}
Iref2   vdd2   iref2  50u
Rload   rfout2 gnd2   50
Xnf     pad2 rfout2 vdd2 gnd2 iref2 en code4 code3 code2 code1 code0 lna lg={lg_package}

.options sparse

.control
* codes 0, 16 and 31
foreach code 0 16 31
  if $code = 0
    alterparam b4=0
  else
    alterparam b4=1
  end
  if $code = 31
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
  else
    alterparam b3=0
    alterparam b2=0
    alterparam b1=0
    alterparam b0=0
  end
  reset
  op
  sp lin 41 2.402e9 2.480e9
  write band_$code s_1_1 s_2_1 s_1_2 s_2_2
  sp dec 40 0.1e9 40e9
  write wide_$code s_1_1 s_2_1 s_1_2 s_2_2
  write ideal_$code s_5_5 s_6_5 s_5_6 s_6_6
  sp dec 40 0.1e9 10e9
  write stage_$code s_3_3 s_4_3 s_3_4 s_4_4
  noise v(rfout2,gnd2) vsrc lin 41 2.402e9 2.480e9 1
  setplot previous
  write noise_$code frequency onoise_spectrum onoise_rsource onoise_rload
  setplot const
end
.endc
.end
