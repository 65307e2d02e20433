* abb_linear_lna packaged ac bench: S-parameters, stability, noise and supply on bond wires
*-------------------------------------------------------------------------------
* package.sp  S-parameters, mu, NF and supply impedance through the package
*-------------------------------------------------------------------------------
.include ../cells/inductor_q10.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp
.include package_model.sp

.param vdd=1.2 lp=0 enable=1 b4=1 b3=0 b2=0 b1=0 b0=0
* copy in the netlist: 1 S-parameters, 2 noise, 3 supply impedance
.param copy=1

*===============================================================================
* Supply, reference and control pins
*===============================================================================
Vdd     vdd  0    {vdd}
Ven     ens  0    {vdd*enable}
Ren     ens  en   1k
.include code_pins.sp

* Each sp, noise and ac run solves every copy in the netlist and its own
* operating point first, so the netlist holds one copy at a time.
.if (copy == 1)
*===============================================================================
* Packaged S-parameter copy, load on chip
*===============================================================================
Vport1  rfin1  0      dc 0 ac 1 portnum 1 z0 50
Xpkg1   rfin1  pad1   vdd  vdd1 gnd1 lna_package
Iref1   vdd1   iref1  50u
Vport2  rfout1 gnd1   dc 0 portnum 2 z0 50
Xsp     pad1 rfout1 vdd1 gnd1 iref1 en lp code4 code3 code2 code1 code0 lna lg={lg_package}

.elseif (copy == 2)
*===============================================================================
* Packaged noise copy, source and load resistors by name
*===============================================================================
Vsrc    src    0      dc 0 ac 1
Rsource src    rfin2  50
Xpkg2   rfin2  pad2   vdd  vdd2 gnd2 lna_package
Iref2   vdd2   iref2  50u
Rload   rfout2 gnd2   50
Xnf     pad2 rfout2 vdd2 gnd2 iref2 en lp code4 code3 code2 code1 code0 lna lg={lg_package}

.else
*===============================================================================
* Supply impedance at the VDD pad, amplifier biased and terminated
*===============================================================================
Izs     gnd9   vdd9   dc 0 ac 1
Izt     gnd9   xzs.xstage.vtank dc 0 ac 0
Rsrc9   rfin9  0      50
Xpkg9   rfin9  pad9   vdd  vdd9 gnd9 lna_package
Iref9   vdd9   iref9  50u
Rload9  rfout9 gnd9   50
Xzs     pad9 rfout9 vdd9 gnd9 iref9 en lp code4 code3 code2 code1 code0 lna lg={lg_package}
.endif

* Plain Newton from zero stalls on the trim DAC's mirror gate even with
* itl1 = 1000, and that net is named apart in the schematic and the extracted
* core, so no nodeset serves both. Gmin stepping at once takes 64 iterations
* where the failed start and the stepping took 164.
.options sparse noopiter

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
    * mu's row spans 0.1 to 40 GHz, and the supply's peak is read on the grid
    * of 40 points a decade
    if $copy = 1
      sp lin 41 2.402e9 2.480e9
      write band_$code s_1_1 s_2_1 s_1_2 s_2_2
      sp dec 40 0.1e9 40e9
      write wide_$code s_1_1 s_2_1 s_1_2 s_2_2
    end
    if $copy = 2
      noise v(rfout2,gnd2) vsrc lin 41 2.402e9 2.480e9 1
      setplot previous
      write noise_$code frequency onoise_spectrum onoise_rsource onoise_rload
      setplot const
    end
    if $copy = 3
      ac dec 40 0.1e9 10e9
      let zsupply = v(vdd9) - v(gnd9)
      write supply_$code zsupply
      alter @izs[acmag] = 0
      alter @izt[acmag] = 1
      ac lin 3 2.402e9 2.480e9
      let ztank = v(xzs.xstage.vtank) - v(gnd9)
      write tank_$code ztank
      alter @izs[acmag] = 1
      alter @izt[acmag] = 0
    end
  end
end
.endc
.end
