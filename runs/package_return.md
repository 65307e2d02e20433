# Package repair: the tank's return and a second ground pad, extracted core

Made by `signoff sim signoff/lna.toml ac package package_stage margin -j 4` on the
extracted core at commit "Cascode and tank back to M2 1536 um ..." (the design as
signed off here). Ld returns to the undamped 96 pF, the 2.6 ohm damping rsil sits in the
feed from the VDD pad, and the chip ground leaves on two pads of 0.3 nH each. M2's gate has
no series resistor. The ac bench is the ideal bench of the specification's rows; package
and package_stage are on the package model.

```
ac tt: idd_off=5.0004e-05, v_iref_off=0.40453, v_g1_off=1.0805e-07, v_g3_off=6.7498e-08, idd_on=0.0067641..0.0069356, v_iref_on=0.40453, v_g1_on=0.86196..0.86196, v_g3_on=2.6189e-06..0.39376, v_x_on=0.63164..0.63242, s21_min_db=12.984, s11_max_db=-21.537, nf_max_db=2.582, s21_2402_db=12.986, s21_2480_db=12.984, s22_max_db=-11.956, s12_max_db=-36.614, mu_amplifier_min=1.0265, mu_stage_min=1.0247, mu_min=1.0247
ac ss_hot: idd_off=5.0005e-05, v_iref_off=0.43683, v_g1_off=9.2183e-07, v_g3_off=5.1254e-07, idd_on=0.0060079..0.0061373, v_iref_on=0.43683, v_g1_on=0.90704..0.90704, v_g3_on=4.3964e-06..0.40083, v_x_on=0.53635..0.53697, s21_min_db=11.18, s11_max_db=-19.254, nf_max_db=3.0605, s21_2402_db=11.35, s21_2480_db=11.18, s22_max_db=-12.686, s12_max_db=-36.483, mu_amplifier_min=1.022, mu_stage_min=1.0261, mu_min=1.022
ac ss_cold: idd_off=5e-05, v_iref_off=0.46391, v_g1_off=6.2326e-09, v_g3_off=2.1816e-09, idd_on=0.0059535..0.0060753, v_iref_on=0.46391, v_g1_on=0.91651..0.91651, v_g3_on=3.4263e-08..0.4889, v_x_on=0.49024..0.4907, s21_min_db=12.354, s11_max_db=-18.265, nf_max_db=2.2645, s21_2402_db=12.506, s21_2480_db=12.354, s22_max_db=-11.356, s12_max_db=-38.843, mu_amplifier_min=1.025, mu_stage_min=1.0219, mu_min=1.0219
ac ff_hot: idd_off=5.0163e-05, v_iref_off=0.34816, v_g1_off=5.0237e-06, v_g3_off=4.0625e-06, idd_on=0.007211..0.007424, v_iref_on=0.34816, v_g1_on=0.80378..0.80378, v_g3_on=0.00021352..0.30148, v_x_on=0.70207..0.70315, s21_min_db=12.908, s11_max_db=-15.498, nf_max_db=2.9084, s21_2402_db=12.908, s21_2480_db=13.182, s22_max_db=-10.332, s12_max_db=-35.802, mu_amplifier_min=1.0275, mu_stage_min=1.0227, mu_min=1.0227
ac ff_cold: idd_off=5.0005e-05, v_iref_off=0.37654, v_g1_off=1.1033e-07, v_g3_off=5.7082e-08, idd_on=0.0072482..0.0074621, v_iref_on=0.37654..0.37654, v_g1_on=0.81939..0.81939, v_g3_on=1.8234e-06..0.39346, v_x_on=0.70273..0.70364, s21_min_db=13.863, s11_max_db=-15.889, nf_max_db=2.2326, s21_2402_db=13.863, s21_2480_db=14.099, s22_max_db=-10.044, s12_max_db=-37.612, mu_amplifier_min=1.0321, mu_stage_min=1.0149, mu_min=1.0149
package tt: s21_min_db=13.169, s11_max_db=-18.073, nf_max_db=2.3657, s21_2402_db=13.169, s21_2480_db=13.187, s22_max_db=-11.552, s12_max_db=-35.238, mu_amplifier_min=1.0041, z_supply_peak_ohm=5.6869, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=2.4875, z_tank_max_ohm=0.6408
package ss_hot: s21_min_db=11.342, s11_max_db=-17.62, nf_max_db=2.8392, s21_2402_db=11.473, s21_2480_db=11.342, s22_max_db=-12.377, s12_max_db=-35.286, mu_amplifier_min=1.0034, z_supply_peak_ohm=4.8436, z_supply_peak_ghz=0.5309, z_supply_2440_ohm=3.1141, z_tank_max_ohm=0.5845
package ss_cold: s21_min_db=12.573, s11_max_db=-22.724, nf_max_db=2.0693, s21_2402_db=12.698, s21_2480_db=12.573, s22_max_db=-10.982, s12_max_db=-37.288, mu_amplifier_min=1.0038, z_supply_peak_ohm=5.574, z_supply_peak_ghz=0.4467, z_supply_2440_ohm=2.2259, z_tank_max_ohm=0.5826
package ff_hot: s21_min_db=13.098, s11_max_db=-13.708, nf_max_db=2.6775, s21_2402_db=13.098, s21_2480_db=13.387, s22_max_db=-9.9817, s12_max_db=-34.361, mu_amplifier_min=1.0043, z_supply_peak_ohm=6.117, z_supply_peak_ghz=0.5012, z_supply_2440_ohm=2.5987, z_tank_max_ohm=0.7094
package ff_cold: s21_min_db=14.142, s11_max_db=-15.773, nf_max_db=2.0273, s21_2402_db=14.142, s21_2480_db=14.395, s22_max_db=-9.4524, s12_max_db=-35.903, mu_amplifier_min=1.0053, z_supply_peak_ohm=7.7383, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=1.8643, z_tank_max_ohm=0.7092
package_stage tt: mu_stage_min=0.8995, mu_stage_chip_min=1.0247, mu_stage_ideal_min=1.0032
package_stage ss_hot: mu_stage_min=0.923, mu_stage_chip_min=1.0261, mu_stage_ideal_min=1.0026
package_stage ss_cold: mu_stage_min=0.8968, mu_stage_chip_min=1.0219, mu_stage_ideal_min=1.0029
package_stage ff_hot: mu_stage_min=0.8919, mu_stage_chip_min=1.0227, mu_stage_ideal_min=1.0034
package_stage ff_cold: mu_stage_min=0.8679, mu_stage_chip_min=1.0149, mu_stage_ideal_min=1.0041
margin tt: margin_m1_v=0.2847, margin_m2_v=0.3924, margin_min_v=0.2847
margin ss_hot: margin_m1_v=0.1829, margin_m2_v=0.3593, margin_min_v=0.1829
margin ss_cold: margin_m1_v=0.1822, margin_m2_v=0.4488, margin_min_v=0.1822
margin ff_hot: margin_m1_v=0.3186, margin_m2_v=0.4185, margin_min_v=0.3186
margin ff_cold: margin_m1_v=0.366, margin_m2_v=0.4602, margin_min_v=0.366
```

```
row s21, met: 11.1801 dB (at least 10) at ss_hot; 5 values from 11.18 to 13.863
row nf, met: 3.0605 dB (at most 4.5) at ss_hot; 5 values from 2.2326 to 3.0605
row s11, met: -15.4978 dB (at most -8) at ff_hot; 5 values from -21.537 to -15.498
row stability, met: 1.0149 (at least 1) at ff_cold; 5 values from 1.0149 to 1.0247
row nf_stretch, met: 2.582 dB (at most 3) at tt
row package_s21, met: 11.3421 dB (at least 11) at ss_hot; 5 values from 11.342 to 14.142
row package_nf, met: 2.8392 dB (at most 4.5) at ss_hot; 5 values from 2.0273 to 2.8392
row package_s11, met: -13.7082 dB (at most -8) at ff_hot; 5 values from -22.724 to -13.708
row package_mu_amplifier, met: 1.0034 (at least 1) at ss_hot; 5 values from 1.0034 to 1.0053
row package_mu_stage, missed: 0.8679 (at least 1) at ff_cold; 5 values from 0.8679 to 0.923, 5 outside
row package_mu_stage_chip, met: 1.0149 (at least 1) at ff_cold; 5 values from 1.0149 to 1.0261
```
