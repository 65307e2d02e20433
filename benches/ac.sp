* abb_linear_lna ac bench: S-parameters, stability and noise at codes 0, 16, 31
*-------------------------------------------------------------------------------
* ac.sp  S-parameters, mu and NF at three trim codes
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

.param vdd=1.2 enable=1 b4=1 b3=0 b2=0 b1=0 b0=0

*===============================================================================
* Supply, reference and control pins
*===============================================================================
Vdd     vdd  0    {vdd}
Iref1   vdd  iref1 50u
Iref2   vdd  iref2 50u
Ven     ens  0    {vdd*enable}
Ren     ens  en   1k
.include code_pins.sp

*===============================================================================
* S-parameter copy, 50 ohm ports
*===============================================================================
Vport1  rfin1  0 dc 0 ac 1 portnum 1 z0 50
Vport2  rfout1 0 dc 0 portnum 2 z0 50
Xsp     rfin1 rfout1 vdd 0 iref1 en code4 code3 code2 code1 code0 lna

*===============================================================================
* M1 stage alone, ports at G1 and D through DC blocks
*===============================================================================
Vport3  p3   0    dc 0 portnum 3 z0 50
Vport4  p4   0    dc 0 portnum 4 z0 50
Cblk3   p3   g1st 10n
Cblk4   p4   dst  10n
Iref3   vdd  iref3 50u
Xst     dst g1st vdd 0 iref3 en code4 code3 code2 code1 code0 lna_stage

*===============================================================================
* Noise copy, source and load resistors by name
*===============================================================================
Vsrc    src  0    dc 0 ac 1
Rsource src  rfin2 50
Rload   rfout2 0  50
Xnf     rfin2 rfout2 vdd 0 iref2 en code4 code3 code2 code1 code0 lna

.options sparse

.control
* power-down operating point
alterparam enable=0
reset
op
let idd_off = -i(vdd)/3
let v_iref_off = v(iref1)
let v_g1_off = v(xsp.g1)
let v_g3_off = v(xsp.xstage.g3)
print idd_off v_iref_off v_g1_off v_g3_off
alterparam enable=1
reset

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
  let idd_on = -i(vdd)/3
  let v_iref_on = v(iref1)
  let v_g1_on = v(xsp.g1)
  let v_g3_on = v(xsp.xstage.g3)
  let v_x_on = v(xsp.xstage.xcore.x)
  print idd_on v_iref_on v_g1_on v_g3_on v_x_on
  sp lin 41 2.402e9 2.480e9
  write band_$code s_1_1 s_2_1 s_1_2 s_2_2
  sp dec 40 0.1e9 10e9
  write wide_$code s_1_1 s_2_1 s_1_2 s_2_2
  write stage_$code s_3_3 s_4_3 s_3_4 s_4_4
  noise v(rfout2) vsrc lin 41 2.402e9 2.480e9 1
  setplot previous
  write noise_$code frequency onoise_spectrum onoise_rsource onoise_rload
  setplot const
end
.endc
.end
