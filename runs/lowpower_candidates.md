# Low-power receive candidates, first measurement

Two ways to take the receive power to about a third were compared on the schematic core
at tt and ss_hot, with the ac bench (ideal 50 ohm ports) and the packaged bench, at codes
0, 16 and 31. Neither is in the design; each ran in a scratch copy of the project with
the edits named below, by `signoff sim signoff/lna.toml ac package --corner tt,ss_hot -j 3
--schematic`. Run folders outside the project are shown as <scratch>.

- Full mode, as committed (the reference).
- Density: IREF at 16.7 uA instead of 50 uA in both benches, so that M1, the cascode bias
  and the DAC reference all run at a third of their current in the same devices.
- Slice: M1 at a third of its fingers (16 um, 8 fingers) at the full density, with Cex
  grown from 11 to 13.6 um square to make up the gate capacitance that Lg resonates.

The figures are the worst over the band and the three codes. The supply current is the
operating point at code 0 to 31 of one copy, with IREF.

| Candidate | Corner | S21 ideal | S21 packaged | NF ideal | S11 ideal | S11 packaged | Supply current |
|---|---|---|---|---|---|---|---|
| full | tt | 12.28 dB | 12.44 dB | 2.56 dB | -14.51 dB | -13.37 dB | 6.74 to 6.87 mA |
| full | ss_hot | 10.88 dB | 10.98 dB | 2.98 dB | -17.58 dB | -14.29 dB | 5.99 to 6.09 mA |
| density | tt | 9.08 dB | 9.19 dB | 2.89 dB | -13.66 dB | -11.81 dB | 2.78 to 2.85 mA |
| density | ss_hot | 8.09 dB | 8.16 dB | 3.36 dB | -15.41 dB | -12.38 dB | 2.57 to 2.62 mA |
| slice | tt | 4.06 dB | 4.19 dB | 4.12 dB | -15.00 dB | -12.68 dB | 2.52 to 2.66 mA |
| slice | ss_hot | 2.03 dB | 2.18 dB | 5.51 dB | -10.35 dB | -10.02 dB | 2.22 to 2.33 mA |

The density candidate keeps the match and costs 3.2 dB of S21 at tt and 2.8 dB at
ss_hot, with 0.1 to 0.2 dB over the mode's floor of 8 dB at ss_hot. The slice loses 8 to
9 dB, because M1's gm falls with its width while Lg still needs the full gate
capacitance, and its NF exceeds 4.5 dB at ss_hot. At 2.78 mA the density candidate draws
3.34 mW at tt, above the mode's 3.0 mW, so the mode's current must fall a little further
than a third, which costs more of the small S21 margin at ss_hot. The same density
candidate on the extracted core gave S21 9.97 and 8.52 dB on the ideal bench and 10.13
and 8.67 dB packaged at tt and ss_hot, with NF 2.97 and 3.52 dB (same command without
--schematic).

The printed lines of the runs follow.

```
-- full, schematic
ac tt: idd_off=5.0004e-05, v_iref_off=0.40453, v_g1_off=1.2883e-07, v_g3_off=7.2803e-08, idd_on=0.0067429..0.0068717, v_iref_on=0.40453, v_g1_on=0.86196..0.86196, v_g3_on=2.6701e-06..0.38542, v_x_on=0.63178..0.63242, s21_min_db=12.283, s11_max_db=-14.507, nf_max_db=2.5562, s21_2402_db=12.283, s21_2480_db=12.663, s22_max_db=-7.8142, s12_max_db=-39.052, mu_amplifier_min=1.0516, mu_stage_min=1.0874, mu_min=1.0516
ac ss_hot: idd_off=5.0005e-05, v_iref_off=0.43683, v_g1_off=9.3182e-07, v_g3_off=5.148e-07, idd_on=0.0059902..0.0060854, v_iref_on=0.43683, v_g1_on=0.90704..0.90704, v_g3_on=4.4162e-06..0.39162, v_x_on=0.53647..0.53697, s21_min_db=10.881, s11_max_db=-17.58, nf_max_db=2.9845, s21_2402_db=10.881, s21_2480_db=11.095, s22_max_db=-8.82, s12_max_db=-38.821, mu_amplifier_min=1.0478, mu_stage_min=1.0941, mu_min=1.0478
package tt: s21_min_db=12.443, s11_max_db=-13.368, nf_max_db=2.3433, s21_2402_db=12.443, s21_2480_db=12.842, s22_max_db=-7.6579, s12_max_db=-37.36, mu_amplifier_min=1.009, z_supply_peak_ohm=5.6936, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=2.491, z_tank_max_ohm=0.6368
package ss_hot: s21_min_db=10.975, s11_max_db=-14.291, nf_max_db=2.7713, s21_2402_db=10.975, s21_2480_db=11.22, s22_max_db=-8.7491, s12_max_db=-37.326, mu_amplifier_min=1.0075, z_supply_peak_ohm=4.8484, z_supply_peak_ghz=0.5309, z_supply_2440_ohm=3.1206, z_tank_max_ohm=0.5807
-- density, schematic
ac tt: idd_off=1.6704e-05, v_iref_off=0.32028, v_g1_off=1.2883e-07, v_g3_off=7.2803e-08, idd_on=0.0027805..0.0028469, v_iref_on=0.32028, v_g1_on=0.69606..0.69606, v_g3_on=2.6677e-06..0.35758, v_x_on=0.62607..0.62671, s21_min_db=9.0803, s11_max_db=-13.664, nf_max_db=2.8935, s21_2402_db=9.0803, s21_2480_db=9.5551, s22_max_db=-6.9289, s12_max_db=-39.991, mu_amplifier_min=1.053, mu_stage_min=1.0915, mu_min=1.053
ac ss_hot: idd_off=1.6705e-05, v_iref_off=0.3362, v_g1_off=9.3182e-07, v_g3_off=5.148e-07, idd_on=0.0025749..0.0026248, v_iref_on=0.3362, v_g1_on=0.73127..0.73127, v_g3_on=4.42e-06..0.36287, v_x_on=0.56091..0.56142, s21_min_db=8.09, s11_max_db=-15.414, nf_max_db=3.3641, s21_2402_db=8.09, s21_2480_db=8.3623, s22_max_db=-8.1285, s12_max_db=-39.558, mu_amplifier_min=1.049, mu_stage_min=1.0982, mu_min=1.049
package tt: s21_min_db=9.1944, s11_max_db=-11.812, nf_max_db=2.695, s21_2402_db=9.1944, s21_2480_db=9.696, s22_max_db=-6.7682, s12_max_db=-38.008, mu_amplifier_min=1.0079, z_supply_peak_ohm=5.7349, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=2.4917, z_tank_max_ohm=0.6352
package ss_hot: s21_min_db=8.1559, s11_max_db=-12.38, nf_max_db=3.1676, s21_2402_db=8.1559, s21_2480_db=8.4646, s22_max_db=-8.0512, s12_max_db=-37.838, mu_amplifier_min=1.0065, z_supply_peak_ohm=4.8637, z_supply_peak_ghz=0.5309, z_supply_2440_ohm=3.1289, z_tank_max_ohm=0.5801
-- slice, schematic
ac tt: idd_off=5.0004e-05, v_iref_off=0.40453, v_g1_off=1.2844e-07, v_g3_off=7.2948e-08, idd_on=0.0025153..0.0026588, v_iref_on=0.40453, v_g1_on=0.86196..0.86196, v_g3_on=2.6926e-06..0.38542, v_x_on=0.68011..0.68169, s21_min_db=4.0619, s11_max_db=-14.996, nf_max_db=4.1164, s21_2402_db=4.0619, s21_2480_db=4.3659, s22_max_db=-6.8248, s12_max_db=-41.907, mu_amplifier_min=1.0533, mu_stage_min=1.0923, mu_min=1.0533
ac ss_hot: idd_off=5.0005e-05, v_iref_off=0.43683, v_g1_off=9.3164e-07, v_g3_off=5.1488e-07, idd_on=0.0022226..0.0023278, v_iref_on=0.43683, v_g1_on=0.90704..0.90704, v_g3_on=4.4246e-06..0.39162, v_x_on=0.58571..0.587, s21_min_db=2.0335, s11_max_db=-10.346, nf_max_db=5.5084, s21_2402_db=2.0335, s21_2480_db=2.0559, s22_max_db=-7.8095, s12_max_db=-42.243, mu_amplifier_min=1.0489, mu_stage_min=1.098, mu_min=1.0489
package tt: s21_min_db=4.1925, s11_max_db=-12.684, nf_max_db=3.9219, s21_2402_db=4.1925, s21_2480_db=4.5568, s22_max_db=-6.6466, s12_max_db=-39.21, mu_amplifier_min=1.0078, z_supply_peak_ohm=5.7492, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=2.4856, z_tank_max_ohm=0.634
package ss_hot: s21_min_db=2.1763, s11_max_db=-10.019, nf_max_db=5.2917, s21_2402_db=2.1763, s21_2480_db=2.2739, s22_max_db=-7.7154, s12_max_db=-39.684, mu_amplifier_min=1.0063, z_supply_peak_ohm=4.8697, z_supply_peak_ghz=0.5309, z_supply_2440_ohm=3.1186, z_tank_max_ohm=0.5792
-- density, extracted core
ac tt: idd_off=1.6704e-05, v_iref_off=0.32028, v_g1_off=1.0796e-07, v_g3_off=6.7499e-08, idd_on=0.0027805..0.0028469, v_iref_on=0.32028, v_g1_on=0.69606..0.69606, v_g3_on=2.6172e-06..0.35758, v_x_on=0.62607..0.62671, s21_min_db=9.9703, s11_max_db=-19.278, nf_max_db=2.9732, s21_2402_db=9.9703, s21_2480_db=10.056, s22_max_db=-10.191, s12_max_db=-36.179, mu_amplifier_min=1.0252, mu_stage_min=1.022, mu_min=1.022
ac ss_hot: idd_off=1.6705e-05, v_iref_off=0.3362, v_g1_off=9.2179e-07, v_g3_off=5.1254e-07, idd_on=0.0025749..0.0026248, v_iref_on=0.3362, v_g1_on=0.73127..0.73127, v_g3_on=4.3991e-06..0.36287, v_x_on=0.56091..0.56142, s21_min_db=8.5176, s11_max_db=-17.518, nf_max_db=3.5233, s21_2402_db=8.6565, s21_2480_db=8.5176, s22_max_db=-11.359, s12_max_db=-35.922, mu_amplifier_min=1.0215, mu_stage_min=1.0253, mu_min=1.0215
package tt: s21_min_db=10.125, s11_max_db=-14.99, nf_max_db=2.7692, s21_2402_db=10.125, s21_2480_db=10.241, s22_max_db=-9.8127, s12_max_db=-34.769, mu_amplifier_min=1.0045, z_supply_peak_ohm=5.7282, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=2.4915, z_tank_max_ohm=0.6387
package ss_hot: s21_min_db=8.6731, s11_max_db=-14.753, nf_max_db=3.3158, s21_2402_db=8.7659, s21_2480_db=8.6731, s22_max_db=-11.11, s12_max_db=-34.743, mu_amplifier_min=1.0037, z_supply_peak_ohm=4.8593, z_supply_peak_ghz=0.5309, z_supply_2440_ohm=3.1246, z_tank_max_ohm=0.5838
```
