# Packaged ac bench after the decoupling repair, every corner

Run folders outside the project are shown as <scratch>.

Made by `signoff sim signoff/lna.toml package --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` on the extracted core, with 96 pF and 2 ohm across the supply in lna_stage and Lg = 9.9 nH (10.9 nH less the 1 nH bond). M1's stage, ports on the board ground, stays below mu = 1 at every corner. The ideal ac bench with the same circuit and the default Lg was run at the five corners just before it (`signoff sim signoff/lna.toml ac --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`); both outputs follow.

## Packaged

```
package tt: s21_min_db=12.074, s11_max_db=-16.686, nf_max_db=2.3834, mu_amplifier_min=1.0041, mu_stage_min=0.8057, mu_min=0.8057, s21_2402_db=12.074, s21_2480_db=12.104, s22_max_db=-16.953, s12_max_db=-31.527, mu_stage_ideal_min=1.0033
package ss_hot: s21_min_db=10.012, s11_max_db=-14.898, nf_max_db=2.8831, mu_amplifier_min=1.0033, mu_stage_min=0.8402, mu_min=0.8402, s21_2402_db=10.082, s21_2480_db=10.012, s22_max_db=-21.362, s12_max_db=-30.354, mu_stage_ideal_min=1.0026
package ss_cold: s21_min_db=11.616, s11_max_db=-18.069, nf_max_db=2.0878, mu_amplifier_min=1.0038, mu_stage_min=0.8061, mu_min=0.8061, s21_2402_db=11.727, s21_2480_db=11.616, s22_max_db=-16.412, s12_max_db=-32.735, mu_stage_ideal_min=1.003
package ff_hot: s21_min_db=11.92, s11_max_db=-12.645, nf_max_db=2.6958, mu_amplifier_min=1.0043, mu_stage_min=0.7963, mu_min=0.7963, s21_2402_db=11.92, s21_2480_db=12.193, s22_max_db=-13.276, s12_max_db=-30.921, mu_stage_ideal_min=1.0034
package ff_cold: s21_min_db=13.364, s11_max_db=-16.078, nf_max_db=2.0356, mu_amplifier_min=1.0052, mu_stage_min=0.7646, mu_min=0.7646, s21_2402_db=13.364, s21_2480_db=13.579, s22_max_db=-12.238, s12_max_db=-32.974, mu_stage_ideal_min=1.0042
row package_s21, met: 10.0123 dB (at least 10) at ss_hot; 5 values from 10.012 to 13.364
row package_nf, met: 2.8831 dB (at most 4.5) at ss_hot; 5 values from 2.0356 to 2.8831
row package_s11, met: -12.645 dB (at most -8) at ff_hot; 5 values from -18.069 to -12.645
row package_mu_amplifier, met: 1.0033 (at least 1) at ss_hot; 5 values from 1.0033 to 1.0052
row package_mu_stage, missed: 0.7646 (at least 1) at ff_cold; 5 values from 0.7646 to 0.8402, 5 outside
Not a sign-off. Configured netlists; runs in <scratch>/pkg/spec
```

## Ideal ac bench

```
ac tt: idd_off=5.0004e-05, v_iref_off=0.40453, v_g1_off=1.0805e-07, v_g3_off=6.75e-08, idd_on=0.0067662..0.0070204, v_iref_on=0.40453, v_g1_on=0.86196..0.86196, v_g3_on=2.6193e-06..0.42271, v_x_on=0.63209..0.63353, s21_min_db=13.206, s11_max_db=-21.258, nf_max_db=2.5746, mu_amplifier_min=1.0264, mu_stage_min=1.0244, mu_min=1.0244, s21_2402_db=13.301, s21_2480_db=13.206, s22_max_db=-11.827, s12_max_db=-36.551
ac ss_hot: idd_off=5.0005e-05, v_iref_off=0.43683, v_g1_off=9.2183e-07, v_g3_off=5.1255e-07, idd_on=0.0060107..0.0062002, v_iref_on=0.43683, v_g1_on=0.90704..0.90704, v_g3_on=4.397e-06..0.43031, v_x_on=0.53717..0.53833, s21_min_db=11.341, s11_max_db=-19.381, nf_max_db=3.049, mu_amplifier_min=1.0218, mu_stage_min=1.0257, mu_min=1.0218, s21_2402_db=11.58, s21_2480_db=11.341, s22_max_db=-11.583, s12_max_db=-36.497
ac ss_cold: idd_off=5e-05, v_iref_off=0.46391, v_g1_off=6.2326e-09, v_g3_off=2.1816e-09, idd_on=0.0059548..0.0061301, v_iref_on=0.46391, v_g1_on=0.91651..0.91651, v_g3_on=3.4275e-08..0.51251, v_x_on=0.49047..0.49136, s21_min_db=12.53, s11_max_db=-17.787, nf_max_db=2.2577, mu_amplifier_min=1.0249, mu_stage_min=1.0217, mu_min=1.0217, s21_2402_db=12.763, s21_2480_db=12.53, s22_max_db=-10.582, s12_max_db=-38.781
ac ff_hot: idd_off=5.0163e-05, v_iref_off=0.34816, v_g1_off=5.0237e-06, v_g3_off=4.0649e-06, idd_on=0.0072134..0.0075341, v_iref_on=0.34816, v_g1_on=0.80378..0.80378, v_g3_on=0.00021414..0.33435, v_x_on=0.70246..0.70441, s21_min_db=13.331, s11_max_db=-15.446, nf_max_db=2.8993, mu_amplifier_min=1.0274, mu_stage_min=1.0223, mu_min=1.0223, s21_2402_db=13.331, s21_2480_db=13.498, s22_max_db=-10.675, s12_max_db=-35.629
ac ff_cold: idd_off=5.0005e-05, v_iref_off=0.37654, v_g1_off=1.1033e-07, v_g3_off=5.7082e-08, idd_on=0.0072494..0.0075673, v_iref_on=0.37654..0.37654, v_g1_on=0.81939..0.81939, v_g3_on=1.8237e-06..0.42096, v_x_on=0.70266..0.70434, s21_min_db=14.319, s11_max_db=-15.827, nf_max_db=2.227, mu_amplifier_min=1.0321, mu_stage_min=1.0147, mu_min=1.0147, s21_2402_db=14.319, s21_2480_db=14.446, s22_max_db=-10.082, s12_max_db=-37.382
row s21, met: 11.3406 dB (at least 10) at ss_hot; 5 values from 11.341 to 14.319
row nf, met: 3.049 dB (at most 4.5) at ss_hot; 5 values from 2.227 to 3.049
row s11, met: -15.4463 dB (at most -8) at ff_hot; 5 values from -21.258 to -15.446
row stability, met: 1.0147 (at least 1) at ff_cold; 5 values from 1.0147 to 1.0244
row nf_stretch, missed: 3.049 dB (at most 3) at ss_hot; 5 values from 2.227 to 3.049, 1 outside
Not a sign-off. Configured netlists; runs in <scratch>/ac_pkg/spec
```
