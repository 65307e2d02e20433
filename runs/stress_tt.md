# Stress under one strong tone at tt

This record gives the largest voltage across each pair of terminals of M1, M2 and M3 with
one tone at 2.44 GHz at RFIN, from -20 to +5 dBm available from a 50 ohm source, on the
extracted core at tt (1.2 V, 27 C), with EN high, the ideal supply and code 16, the code
that the trim bench finds for the typical process (runs/trim_tt_extracted.log). The bench,
its window and the limits (1.5 V on |VDS|, 1.6 V on |VGS| and |VDG|) are those of
runs/stress_ff_cold.md. It ran as part of `make stress`, which for this corner is

```
signoff sim signoff/lna.toml stress --corner tt --at code=16 --at pin_dbm=-20,-15,-10,-9,-8,-7,-6,-5,-3,0,3,5 -j 2 --out build/signoff/stress_tt
```

Each run took 4.6 to 5.8 min on one core, and the twelve took 31 min on two. The largest
drift of a figure over the second half of a run is 2.0 mV, at +5 dBm.

The operating point without the tone is D 1.161 V, X 0.632 V, VCAS 1.140 V and G1 0.862 V.
The largest voltages over the window, in V, are listed below.

| Input | M1 VDS | M1 VDG | M1 VGS | M2 VDS | M2 VDG | M2 VGS | M3 VDS | M3 VDG | M3 VGS | D to VSS | Margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -20 dBm | 0.671 | 0.367 | 0.948 | 0.758 | 0.288 | 0.547 | 0.671 | 0.394 | 0.434 | 1.433 | +652 mV |
| -15 dBm | 0.702 | 0.475 | 1.018 | 0.938 | 0.495 | 0.580 | 0.702 | 0.489 | 0.494 | 1.644 | +562 mV |
| -10 dBm | 0.750 | 0.700 | 1.135 | 1.206 | 0.814 | 0.719 | 0.750 | 0.651 | 0.593 | 1.969 | +294 mV |
| -9 dBm | 0.765 | 0.766 | 1.167 | 1.257 | 0.881 | 0.766 | 0.765 | 0.697 | 0.620 | 2.037 | +243 mV |
| -8 dBm | 0.782 | 0.836 | 1.203 | 1.307 | 0.947 | 0.815 | 0.782 | 0.748 | 0.651 | 2.106 | +193 mV |
| -7 dBm | 0.799 | 0.912 | 1.244 | 1.354 | 1.012 | 0.868 | 0.799 | 0.805 | 0.685 | 2.172 | +146 mV |
| -6 dBm | 0.817 | 0.994 | 1.290 | 1.402 | 1.077 | 0.923 | 0.817 | 0.868 | 0.726 | 2.238 | +98 mV |
| -5 dBm | 0.837 | 1.083 | 1.345 | 1.452 | 1.141 | 0.980 | 0.837 | 0.940 | 0.772 | 2.304 | +48 mV |
| -3 dBm | 0.901 | 1.287 | 1.485 | 1.554 | 1.264 | 1.096 | 0.901 | 1.117 | 0.892 | 2.430 | -54 mV |
| +0 dBm | 1.022 | 1.676 | 1.809 | 1.684 | 1.412 | 1.248 | 1.022 | 1.505 | 1.173 | 2.580 | -209 mV |
| +3 dBm | 1.136 | 2.215 | 2.318 | 1.771 | 1.506 | 1.355 | 1.136 | 2.035 | 1.614 | 2.678 | -718 mV |
| +5 dBm | 1.188 | 2.682 | 2.775 | 1.818 | 1.555 | 1.407 | 1.188 | 2.463 | 2.008 | 2.727 | -1175 mV |

Every device stays within the limits up to -5 dBm, where M2's VDS is 1.452 V, 48 mV under
the limit. At -3 dBm M2's VDS reaches 1.554 V. The gate limit is first passed between -3 and
0 dBm, by M1's VGS and VDG. At -5 dBm D reaches 2.30 V against VSS.

The highest input power at which every device stays within the limits at tt is -5 dBm.

The printed figures follow.

```
stress tt code=16.0 pin_dbm=-20.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=0.6707, m1_vdg_v=0.3675, m1_vgs_v=0.9482, m2_vds_v=0.7584, m2_vdg_v=0.2882, m2_vgs_v=0.5474, m3_vds_v=0.6707, m3_vdg_v=0.3944, m3_vgs_v=0.4345, m2_vdb_v=1.4331, vds_max_v=0.7584, gate_max_v=0.9482, margin_v=0.6518, drift_mv=0.0447
stress tt code=16.0 pin_dbm=-15.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=0.7015, m1_vdg_v=0.475, m1_vgs_v=1.0181, m2_vds_v=0.9378, m2_vdg_v=0.4952, m2_vgs_v=0.58, m3_vds_v=0.7015, m3_vdg_v=0.4887, m3_vgs_v=0.4945, m2_vdb_v=1.6442, vds_max_v=0.9378, gate_max_v=1.0181, margin_v=0.5622, drift_mv=0.1633
stress tt code=16.0 pin_dbm=-10.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=0.7501, m1_vdg_v=0.6997, m1_vgs_v=1.135, m2_vds_v=1.2057, m2_vdg_v=0.8144, m2_vgs_v=0.7191, m3_vds_v=0.7501, m3_vdg_v=0.6514, m3_vgs_v=0.5933, m2_vdb_v=1.9693, vds_max_v=1.2057, gate_max_v=1.135, margin_v=0.2943, drift_mv=0.3002
stress tt code=16.0 pin_dbm=-9.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=0.7649, m1_vdg_v=0.7658, m1_vgs_v=1.1667, m2_vds_v=1.2568, m2_vdg_v=0.8806, m2_vgs_v=0.7657, m3_vds_v=0.7649, m3_vdg_v=0.6967, m3_vgs_v=0.6202, m2_vdb_v=2.0372, vds_max_v=1.2568, gate_max_v=1.1667, margin_v=0.2432, drift_mv=0.405
stress tt code=16.0 pin_dbm=-8.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=0.7817, m1_vdg_v=0.8363, m1_vgs_v=1.2026, m2_vds_v=1.3068, m2_vdg_v=0.9473, m2_vgs_v=0.8151, m3_vds_v=0.7817, m3_vdg_v=0.7477, m3_vgs_v=0.6506, m2_vdb_v=2.1057, vds_max_v=1.3068, gate_max_v=1.2026, margin_v=0.1932, drift_mv=0.6021
stress tt code=16.0 pin_dbm=-7.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=0.7991, m1_vdg_v=0.9117, m1_vgs_v=1.2435, m2_vds_v=1.3543, m2_vdg_v=1.0119, m2_vgs_v=0.8679, m3_vds_v=0.7991, m3_vdg_v=0.8047, m3_vgs_v=0.6854, m2_vdb_v=2.1719, vds_max_v=1.3543, gate_max_v=1.2435, margin_v=0.1457, drift_mv=0.7216
stress tt code=16.0 pin_dbm=-6.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=0.8174, m1_vdg_v=0.9941, m1_vgs_v=1.2905, m2_vds_v=1.4021, m2_vdg_v=1.0769, m2_vgs_v=0.9228, m3_vds_v=0.8174, m3_vdg_v=0.8684, m3_vgs_v=0.7255, m2_vdb_v=2.2381, vds_max_v=1.4021, gate_max_v=1.2905, margin_v=0.0979, drift_mv=0.8283
stress tt code=16.0 pin_dbm=-5.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=0.8365, m1_vdg_v=1.0832, m1_vgs_v=1.345, m2_vds_v=1.4523, m2_vdg_v=1.1413, m2_vgs_v=0.98, m3_vds_v=0.8365, m3_vdg_v=0.9403, m3_vgs_v=0.7722, m2_vdb_v=2.3038, vds_max_v=1.4523, gate_max_v=1.345, margin_v=0.0477, drift_mv=0.718
stress tt code=16.0 pin_dbm=-3.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=0.9014, m1_vdg_v=1.2867, m1_vgs_v=1.4848, m2_vds_v=1.5539, m2_vdg_v=1.2642, m2_vgs_v=1.0962, m3_vds_v=0.9014, m3_vdg_v=1.1171, m3_vgs_v=0.8923, m2_vdb_v=2.4297, vds_max_v=1.5539, gate_max_v=1.4848, margin_v=-0.0539, drift_mv=0.9244
stress tt code=16.0 pin_dbm=0.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=1.0222, m1_vdg_v=1.6764, m1_vgs_v=1.8094, m2_vds_v=1.6844, m2_vdg_v=1.4117, m2_vgs_v=1.2484, m3_vds_v=1.0222, m3_vdg_v=1.5048, m3_vgs_v=1.1733, m2_vdb_v=2.5805, vds_max_v=1.6844, gate_max_v=1.8094, margin_v=-0.2094, drift_mv=1.581
stress tt code=16.0 pin_dbm=3.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=1.136, m1_vdg_v=2.2148, m1_vgs_v=2.3178, m2_vds_v=1.7711, m2_vdg_v=1.5063, m2_vgs_v=1.355, m3_vds_v=1.136, m3_vdg_v=2.0349, m3_vgs_v=1.6136, m2_vdb_v=2.6775, vds_max_v=1.7711, gate_max_v=2.3178, margin_v=-0.7178, drift_mv=1.6915
stress tt code=16.0 pin_dbm=5.0: d_dc_v=1.1613, x_dc_v=0.63208, vcas_dc_v=1.1399, g1_dc_v=0.86196, m1_vds_v=1.1881, m1_vdg_v=2.6817, m1_vgs_v=2.7754, m2_vds_v=1.8184, m2_vdg_v=1.5554, m2_vgs_v=1.4073, m3_vds_v=1.1881, m3_vdg_v=2.4631, m3_vgs_v=2.0079, m2_vdb_v=2.7267, vds_max_v=1.8184, gate_max_v=2.7754, margin_v=-1.1754, drift_mv=2.0462
Not a sign-off. Configured netlists; runs in build/signoff/stress_tt/spec
```
