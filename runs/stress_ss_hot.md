# Stress under one strong tone at ss_hot

This record gives the largest voltage across each pair of terminals of M1, M2 and M3 with
one tone at 2.44 GHz at RFIN, from -20 to +5 dBm available from a 50 ohm source, on the
extracted core at ss_hot (slow MOS, wcs passives, 1.08 V, 85 C), with EN high, the ideal
supply and code 6, the code that the trim bench holds for the slow process
(runs/trim_ss_27c_extracted.log). The bench, its window and the limits (1.5 V on |VDS|,
1.6 V on |VGS| and |VDG|) are those of runs/stress_ff_cold.md. It ran as part of
`make stress`, which for this corner is

```
signoff sim signoff/lna.toml stress --corner ss_hot --at code=6 --at pin_dbm=-20,-15,-10,-9,-8,-7,-6,-5,-3,0,3,5 -j 2 --out build/signoff/stress_ss_hot
```

Each run took 4.4 to 5.7 min on one core, and the twelve took 31 min on two. The largest
drift of a figure over the second half of a run is 1.7 mV, at +5 dBm.

The operating point without the tone is D 1.041 V, X 0.537 V, VCAS 1.052 V and G1 0.907 V.
The largest voltages over the window, in V, are listed below.

| Input | M1 VDS | M1 VDG | M1 VGS | M2 VDS | M2 VDG | M2 VGS | M3 VDS | M3 VDG | M3 VGS | D to VSS | Margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -20 dBm | 0.569 | 0.505 | 1.001 | 0.673 | 0.215 | 0.549 | 0.569 | 0.331 | 0.412 | 1.247 | +599 mV |
| -15 dBm | 0.595 | 0.610 | 1.077 | 0.802 | 0.372 | 0.575 | 0.595 | 0.427 | 0.479 | 1.405 | +523 mV |
| -10 dBm | 0.639 | 0.801 | 1.208 | 1.006 | 0.603 | 0.651 | 0.639 | 0.595 | 0.593 | 1.660 | +392 mV |
| -9 dBm | 0.651 | 0.859 | 1.243 | 1.051 | 0.656 | 0.685 | 0.651 | 0.640 | 0.624 | 1.719 | +357 mV |
| -8 dBm | 0.664 | 0.924 | 1.283 | 1.095 | 0.714 | 0.725 | 0.664 | 0.692 | 0.658 | 1.778 | +317 mV |
| -7 dBm | 0.677 | 0.996 | 1.327 | 1.138 | 0.770 | 0.768 | 0.677 | 0.749 | 0.697 | 1.836 | +273 mV |
| -6 dBm | 0.691 | 1.076 | 1.377 | 1.182 | 0.828 | 0.815 | 0.691 | 0.812 | 0.740 | 1.895 | +223 mV |
| -5 dBm | 0.708 | 1.163 | 1.434 | 1.229 | 0.887 | 0.865 | 0.708 | 0.883 | 0.790 | 1.955 | +166 mV |
| -3 dBm | 0.766 | 1.364 | 1.577 | 1.324 | 0.999 | 0.970 | 0.766 | 1.056 | 0.915 | 2.070 | +23 mV |
| +0 dBm | 0.854 | 1.748 | 1.897 | 1.451 | 1.141 | 1.111 | 0.854 | 1.415 | 1.196 | 2.215 | -296 mV |
| +3 dBm | 0.945 | 2.276 | 2.392 | 1.542 | 1.240 | 1.218 | 0.945 | 1.918 | 1.630 | 2.316 | -792 mV |
| +5 dBm | 0.989 | 2.735 | 2.840 | 1.591 | 1.291 | 1.275 | 0.989 | 2.336 | 2.023 | 2.368 | -1240 mV |

Every device stays within the limits up to -3 dBm, where M1's VGS is 1.577 V, 23 mV under
the limit. At 0 dBm M1's VGS reaches 1.897 V and its VDG 1.748 V, while M2's VDS is 1.451 V
and still within its limit. At this corner the low supply holds the swing at D down, so the
gate of M1 sets the limit instead of M2's VDS. At -3 dBm D reaches 2.07 V against VSS.

The highest input power at which every device stays within the limits at ss_hot is -3 dBm.

The printed figures follow.

```
stress ss_hot code=6.0 pin_dbm=-20.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.5685, m1_vdg_v=0.505, m1_vgs_v=1.0011, m2_vds_v=0.6726, m2_vdg_v=0.2152, m2_vgs_v=0.5488, m3_vds_v=0.5685, m3_vdg_v=0.3308, m3_vgs_v=0.4122, m2_vdb_v=1.2471, vds_max_v=0.6726, gate_max_v=1.0011, margin_v=0.5989, drift_mv=0.1154
stress ss_hot code=6.0 pin_dbm=-15.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.5949, m1_vdg_v=0.6098, m1_vgs_v=1.0771, m2_vds_v=0.8016, m2_vdg_v=0.3719, m2_vgs_v=0.5749, m3_vds_v=0.5949, m3_vdg_v=0.4267, m3_vgs_v=0.4791, m2_vdb_v=1.405, vds_max_v=0.8016, gate_max_v=1.0771, margin_v=0.5229, drift_mv=0.2651
stress ss_hot code=6.0 pin_dbm=-10.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.6388, m1_vdg_v=0.8014, m1_vgs_v=1.2082, m2_vds_v=1.0058, m2_vdg_v=0.6034, m2_vgs_v=0.6513, m3_vds_v=0.6388, m3_vdg_v=0.5948, m3_vgs_v=0.5934, m2_vdb_v=1.6602, vds_max_v=1.0058, gate_max_v=1.2082, margin_v=0.3918, drift_mv=0.0935
stress ss_hot code=6.0 pin_dbm=-9.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.6513, m1_vdg_v=0.8587, m1_vgs_v=1.2434, m2_vds_v=1.0508, m2_vdg_v=0.6562, m2_vgs_v=0.685, m3_vds_v=0.6513, m3_vdg_v=0.6403, m3_vgs_v=0.624, m2_vdb_v=1.7194, vds_max_v=1.0508, gate_max_v=1.2434, margin_v=0.3566, drift_mv=0.1536
stress ss_hot code=6.0 pin_dbm=-8.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.6643, m1_vdg_v=0.9241, m1_vgs_v=1.2828, m2_vds_v=1.0949, m2_vdg_v=0.7138, m2_vgs_v=0.7246, m3_vds_v=0.6643, m3_vdg_v=0.6916, m3_vgs_v=0.6582, m2_vdb_v=1.7783, vds_max_v=1.0949, gate_max_v=1.2828, margin_v=0.3172, drift_mv=0.2488
stress ss_hot code=6.0 pin_dbm=-7.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.6772, m1_vdg_v=0.9964, m1_vgs_v=1.327, m2_vds_v=1.138, m2_vdg_v=0.7702, m2_vgs_v=0.768, m3_vds_v=0.6772, m3_vdg_v=0.7485, m3_vgs_v=0.6966, m2_vdb_v=1.8361, vds_max_v=1.138, gate_max_v=1.327, margin_v=0.273, drift_mv=0.3883
stress ss_hot code=6.0 pin_dbm=-6.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.6909, m1_vdg_v=1.0757, m1_vgs_v=1.377, m2_vds_v=1.1817, m2_vdg_v=0.8282, m2_vgs_v=0.8149, m3_vds_v=0.6909, m3_vdg_v=0.8117, m3_vgs_v=0.7402, m2_vdb_v=1.8955, vds_max_v=1.1817, gate_max_v=1.377, margin_v=0.223, drift_mv=0.5194
stress ss_hot code=6.0 pin_dbm=-5.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.7084, m1_vdg_v=1.1633, m1_vgs_v=1.4343, m2_vds_v=1.2289, m2_vdg_v=0.8866, m2_vgs_v=0.8651, m3_vds_v=0.7084, m3_vdg_v=0.8832, m3_vgs_v=0.7902, m2_vdb_v=1.9547, vds_max_v=1.2289, gate_max_v=1.4343, margin_v=0.1657, drift_mv=0.4645
stress ss_hot code=6.0 pin_dbm=-3.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.7658, m1_vdg_v=1.3644, m1_vgs_v=1.5774, m2_vds_v=1.3243, m2_vdg_v=0.9993, m2_vgs_v=0.9698, m3_vds_v=0.7658, m3_vdg_v=1.0561, m3_vgs_v=0.9153, m2_vdb_v=2.0696, vds_max_v=1.3243, gate_max_v=1.5774, margin_v=0.0226, drift_mv=0.6149
stress ss_hot code=6.0 pin_dbm=0.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.8539, m1_vdg_v=1.7481, m1_vgs_v=1.8965, m2_vds_v=1.4506, m2_vdg_v=1.1415, m2_vgs_v=1.1112, m3_vds_v=0.8539, m3_vdg_v=1.415, m3_vgs_v=1.1956, m2_vdb_v=2.2148, vds_max_v=1.4506, gate_max_v=1.8965, margin_v=-0.2965, drift_mv=0.9373
stress ss_hot code=6.0 pin_dbm=3.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.9449, m1_vdg_v=2.2761, m1_vgs_v=2.3915, m2_vds_v=1.5417, m2_vdg_v=1.2404, m2_vgs_v=1.2183, m3_vds_v=0.9449, m3_vdg_v=1.9182, m3_vgs_v=1.6302, m2_vdb_v=2.3161, vds_max_v=1.5417, gate_max_v=2.3915, margin_v=-0.7915, drift_mv=1.4789
stress ss_hot code=6.0 pin_dbm=5.0: d_dc_v=1.0406, x_dc_v=0.53686, vcas_dc_v=1.0518, g1_dc_v=0.90704, m1_vds_v=0.9889, m1_vdg_v=2.735, m1_vgs_v=2.8402, m2_vds_v=1.5905, m2_vdg_v=1.2911, m2_vgs_v=1.2753, m3_vds_v=0.9889, m3_vdg_v=2.3364, m3_vgs_v=2.0234, m2_vdb_v=2.3683, vds_max_v=1.5905, gate_max_v=2.8402, margin_v=-1.2402, drift_mv=1.7023
Not a sign-off. Configured netlists; runs in build/signoff/stress_ss_hot/spec
```
