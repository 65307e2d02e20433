* abb_linear_lna ac bench: S-parameters, stability and noise at codes 0, 16, 31
*-------------------------------------------------------------------------------
* ac.sp  S-parameters, mu and NF at three trim codes
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

.param vdd=1.2 lp=0 enable=1 b4=1 b3=0 b2=0 b1=0 b0=0
* copy in the netlist: 1 S-parameters, 2 M1's stage, 3 noise
.param copy=1

*===============================================================================
* Supply, reference and control pins
*===============================================================================
Vdd     vdd  0    {vdd}
Iref    vdd  iref 50u
Ven     ens  0    {vdd*enable}
Ren     ens  en   1k
.include code_pins.sp

* Each sp and noise run solves every copy in the netlist and its own operating
* point first, so the netlist holds one copy at a time.
.if (copy == 1)
*===============================================================================
* S-parameter copy, 50 ohm ports
*===============================================================================
Vport1  rfin   0  dc 0 ac 1 portnum 1 z0 50
Vport2  rfout  0  dc 0 portnum 2 z0 50
Xsp     rfin rfout vdd 0 iref en lp code4 code3 code2 code1 code0 lna

.elseif (copy == 2)
*===============================================================================
* M1 stage alone, ports at G1 and D through DC blocks
*===============================================================================
Vport1  p1   0    dc 0 portnum 1 z0 50
Vport2  p2   0    dc 0 portnum 2 z0 50
Cblk1   p1   g1st 10n
Cblk2   p2   dst  10n
Xst     dst g1st vdd 0 iref en lp code4 code3 code2 code1 code0 lna_stage

.else
*===============================================================================
* Noise copy, source and load resistors by name
*===============================================================================
Vsrc    src  0    dc 0 ac 1
Rsource src  rfin 50
Rload   rfout 0   50
Xnf     rfin rfout vdd 0 iref en lp code4 code3 code2 code1 code0 lna
.endif

* Plain Newton from zero stalls on the trim DAC's mirror gate even with
* itl1 = 1000, and that net is named apart in the schematic and the extracted
* core, so no nodeset serves both. Gmin stepping at once takes 64 iterations
* where the failed start and the stepping took 164.
.options sparse noopiter

.control
* supply of the corner, for the enable and code pins
let vdd_set = @vdd[dc]
set supply = "$&vdd_set"

* power-down operating point
alter ven dc = 0
op
let idd_off = -i(vdd)
let v_iref_off = v(iref)
let v_g1_off = v(xsp.g1)
let v_g3_off = v(xsp.xstage.g3)
print idd_off v_iref_off v_g1_off v_g3_off

* codes 0, 16 and 31 on each copy, set without a reset
foreach copy 1 2 3
  if $copy > 1
    alterparam copy=$copy
    reset
  end
  alter ven dc = $supply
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
      op
      let idd_on = -i(vdd)
      let v_iref_on = v(iref)
      let v_g1_on = v(xsp.g1)
      let v_g3_on = v(xsp.xstage.g3)
      let v_x_on = v(xsp.xstage.xcore.x)
      print idd_on v_iref_on v_g1_on v_g3_on v_x_on
      * every point is read by a worst case or by the datasheet's curves
      sp lin 41 2.402e9 2.480e9
      write band_$code s_1_1 s_2_1 s_1_2 s_2_2
      sp dec 40 0.1e9 10e9
      write wide_$code s_1_1 s_2_1 s_1_2 s_2_2
    end
    if $copy = 2
      sp dec 40 0.1e9 10e9
      write stage_$code s_1_1 s_2_1 s_1_2 s_2_2
    end
    if $copy = 3
      noise v(rfout) vsrc lin 41 2.402e9 2.480e9 1
      setplot previous
      write noise_$code frequency onoise_spectrum onoise_rsource onoise_rload
      setplot const
    end
  end
end
.endc
.end
