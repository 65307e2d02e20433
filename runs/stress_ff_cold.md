# Stress under one strong tone at ff_cold

## Present core

The stress bench was run again on the present extracted core (M3 at 192 um, MD at 2:3 of
it, Cex at 7 um square) at ff_cold, full receive, at code 24, the code that the trim bench
now holds for the fast process (runs/trim_ff_27c_extracted.log), at three levels around the
earlier rating: `make stress STRESS_POINTS=ff_cold:24 STRESS_POWERS=-10,-9,-8 JOBS=3`.
The figures that benches/stress_post.py printed are listed below, in V.

| Input | M1 VDS | M1 VGS | M1 VDG | M2 VDS | M2 VGS | M2 VDG | M3 VDS | M3 VGS | M3 VDG | M2 drain to VSS | Drift |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -10 dBm | 0.838 | 1.068 | 0.622 | 1.447 | 0.782 | 1.064 | 0.838 | 0.533 | 0.686 | 2.292 | 0.84 mV |
| -9 dBm | 0.857 | 1.095 | 0.687 | 1.503 | 0.835 | 1.136 | 0.857 | 0.552 | 0.725 | 2.366 | 0.96 mV |
| -8 dBm | 0.880 | 1.126 | 0.756 | 1.559 | 0.889 | 1.210 | 0.880 | 0.574 | 0.769 | 2.440 | 0.72 mV |

M2's VDS passes the 1.5 V limit at -9 dBm (1.503 V), so on the present core the highest
input within the limits at ff_cold is -10 dBm, 1 dB below the earlier core's rating. The
smaller Cex gives the gate, and so the drain, more swing per input power. The other
corners, and the levels below -10 and above -8 dBm, were not run on the present core.

## Earlier core

The rest of this record ran on the earlier core (M3 at 96 um, MD at 5:6 of it, Cex at
11 um square), at its fast code 23.

This record gives the largest voltage across each pair of terminals of M1, M2 and M3 with
one tone at 2.44 GHz at RFIN, from -20 to +5 dBm available from a 50 ohm source. It ran on
the extracted core at ff_cold (fast MOS, bcs passives, 1.32 V, -40 C), with EN high, the
ideal supply and code 23, the code that the trim bench holds for the fast process
(runs/trim_ff_27c_extracted.log). ff_cold has the highest supply and the most gain of the
five corners. Section 4 checks ff_hot and ss_cold at the levels where ff_cold passes its
limit.

## 1. Bench

benches/stress.sp drives RFIN from a 50 ohm source whose open-circuit amplitude gives the
available power pin_dbm, and loads RFOUT with 50 ohm. The deck parameter code sets the trim
pins through 1 kohm, as in the other benches. The transient starts from the operating point
without the tone and runs 550 periods of the tone with a largest step of 1/64 period. The
figures are taken over the last 50 periods (20.5 ns) after 500 periods (205 ns) of settling.
VCAS, with its 48 pF, is the slowest node. Under the tone it moves by a few mV with a time
constant near 90 ns. In a 600 ns run at +5 dBm (code 16) every peak lay within 1 mV of its
value at 600 ns from 205 ns on. benches/stress_post.py also takes each figure over the 50 periods that
end half-way through the run and fails the run when any figure has moved by more than 5 mV
since then (drift_mv). The largest drift in this record is 2.6 mV, at +5 dBm.

The devices are read at the nets listed below. Every bulk is VSS.

| Device | Drain | Gate | Source |
|---|---|---|---|
| M1 | X (xdut.xstage.xcore.x) | G1 (xdut.g1) | S (xdut.xstage.s) |
| M2 | D (xdut.d) | VCAS (xdut.xstage.vcas) | X |
| M3 | X | G3 (xdut.xstage.g3) | S |

M1 and M3 share their drain and source, so their VDS is the same. The bench also prints the
largest voltage of D against VSS (m2_vdb_v), because the tank lets D swing above VDD.

The bench is the entry stress of signoff/lna.toml, with no row. It ran as part of
`make stress`, which for this corner is

```
signoff sim signoff/lna.toml stress --corner ff_cold --at code=23 --at pin_dbm=-20,-15,-10,-9,-8,-7,-6,-5,-3,0,3,5 -j 2 --out build/signoff/stress_ff_cold
```

Each run took 4.4 to 5.7 min on one core, and the twelve took 31 min on two. The deck
selects KLU. An earlier deck without that option, otherwise the same, ran the eight levels
-20, -15, -10, -5, -3, 0, +3 and +5 dBm with Sparse 1.3 in 15 to 23 min each, and every
voltage agreed within 0.6 mV.

## 2. Limit

The limits of the sg13_lv devices are the tightest values that the kit states, listed below.

| Quantity | Limit | Source |
|---|---|---|
| VDS | 1.5 V | maximum drain-source voltage in the header of the low-voltage MOS corner library of the kit's models (SG13G2_dev, PSP 103.6) |
| VGS, VDG | 1.6 V | VGS_MAX and VGD_MAX of the safe-operating-area set in the same models' cards, which the kit leaves switched off (SWSOA = 0) |

The SG13G2 Process Specification (IHP, Rev. 1.2) gives the NMOS parameters of section 2.1
under the condition VGS <= 1.65 V at 125 C, and a drain-source breakdown BVDSSN013 of at
least 2.0 V (section 4, Attachment A, measurement A.f1, VGS = 0 at 10 nA/um), so the models'
1.5 V and 1.6 V lie under both. The drain junction to the p-well breaks down at 12 V (BVNPW,
section 2.1). The models' safe-operating-area set also lists 1.6 V for the drain and source
junctions, but it lists the same 1.6 V for the 3.3 V sg13_hv devices, whose drains sit at
3.3 V in normal use, so it is not read as a junction rating. D against VSS is recorded
without a verdict.

The margin is the lesser of 1.5 V less the largest |VDS| and 1.6 V less the largest |VGS|
or |VDG| of the three devices.

## 3. Results

The operating point without the tone is D 1.284 V, X 0.703 V, VCAS 1.204 V and G1 0.819 V.
The largest voltages over the window, in V, are listed below.

| Input | M1 VDS | M1 VDG | M1 VGS | M2 VDS | M2 VDG | M2 VGS | M3 VDS | M3 VDG | M3 VGS | D to VSS | Margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -20 dBm | 0.747 | 0.252 | 0.898 | 0.869 | 0.406 | 0.542 | 0.747 | 0.447 | 0.441 | 1.617 | +631 mV |
| -15 dBm | 0.780 | 0.360 | 0.962 | 1.099 | 0.664 | 0.578 | 0.780 | 0.537 | 0.494 | 1.879 | +401 mV |
| -10 dBm | 0.833 | 0.620 | 1.065 | 1.433 | 1.051 | 0.767 | 0.833 | 0.695 | 0.577 | 2.276 | +67 mV |
| -9 dBm | 0.851 | 0.690 | 1.094 | 1.494 | 1.129 | 0.822 | 0.851 | 0.740 | 0.601 | 2.356 | +6 mV |
| -8 dBm | 0.871 | 0.764 | 1.127 | 1.549 | 1.204 | 0.878 | 0.871 | 0.792 | 0.628 | 2.433 | -49 mV |
| -7 dBm | 0.893 | 0.842 | 1.165 | 1.599 | 1.276 | 0.936 | 0.893 | 0.850 | 0.660 | 2.506 | -99 mV |
| -6 dBm | 0.917 | 0.924 | 1.209 | 1.649 | 1.346 | 0.997 | 0.917 | 0.915 | 0.697 | 2.579 | -149 mV |
| -5 dBm | 0.940 | 1.013 | 1.261 | 1.702 | 1.417 | 1.058 | 0.940 | 0.988 | 0.740 | 2.650 | -202 mV |
| -3 dBm | 1.012 | 1.216 | 1.397 | 1.809 | 1.549 | 1.182 | 1.012 | 1.170 | 0.854 | 2.786 | -309 mV |
| +0 dBm | 1.149 | 1.604 | 1.721 | 1.939 | 1.699 | 1.339 | 1.149 | 1.573 | 1.129 | 2.939 | -439 mV |
| +3 dBm | 1.278 | 2.136 | 2.227 | 2.023 | 1.792 | 1.444 | 1.278 | 2.110 | 1.560 | 3.035 | -626 mV |
| +5 dBm | 1.371 | 2.596 | 2.680 | 2.068 | 1.839 | 1.496 | 1.371 | 2.535 | 1.944 | 3.083 | -1080 mV |

Every device stays within the limits up to -9 dBm, where M2's VDS is 1.494 V, 6 mV under
the limit. At -8 dBm M2's VDS reaches 1.549 V. M2's VDS rises about 55 mV a dB there, so the
crossing lies near -8.9 dBm. The gate limit is first passed between -3 and 0 dBm, by M1's VGS
and VDG and M2's VDG. At -9 dBm D reaches 2.36 V against VSS.

The highest input power at which every device stays within the limits at ff_cold is
-9 dBm.

The printed figures follow.

```
stress ff_cold code=23.0 pin_dbm=-20.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=0.7466, m1_vdg_v=0.2523, m1_vgs_v=0.8982, m2_vds_v=0.8691, m2_vdg_v=0.4064, m2_vgs_v=0.5416, m3_vds_v=0.7466, m3_vdg_v=0.4467, m3_vgs_v=0.4411, m2_vdb_v=1.6173, vds_max_v=0.8691, gate_max_v=0.8982, margin_v=0.6309, drift_mv=0.0581
stress ff_cold code=23.0 pin_dbm=-15.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=0.7796, m1_vdg_v=0.3605, m1_vgs_v=0.9623, m2_vds_v=1.0993, m2_vdg_v=0.6637, m2_vgs_v=0.5782, m3_vds_v=0.7796, m3_vdg_v=0.5366, m3_vgs_v=0.4943, m2_vdb_v=1.8793, vds_max_v=1.0993, gate_max_v=0.9623, margin_v=0.4007, drift_mv=0.0325
stress ff_cold code=23.0 pin_dbm=-10.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=0.8327, m1_vdg_v=0.6196, m1_vgs_v=1.0649, m2_vds_v=1.4333, m2_vdg_v=1.0512, m2_vgs_v=0.7671, m3_vds_v=0.8327, m3_vdg_v=0.6949, m3_vgs_v=0.5774, m2_vdb_v=2.2756, vds_max_v=1.4333, gate_max_v=1.0649, margin_v=0.0667, drift_mv=0.5106
stress ff_cold code=23.0 pin_dbm=-9.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=0.8506, m1_vdg_v=0.6904, m1_vgs_v=1.0937, m2_vds_v=1.4943, m2_vdg_v=1.1292, m2_vgs_v=0.8216, m3_vds_v=0.8506, m3_vdg_v=0.7403, m3_vgs_v=0.6011, m2_vdb_v=2.356, vds_max_v=1.4943, gate_max_v=1.1292, margin_v=0.0057, drift_mv=0.8253
stress ff_cold code=23.0 pin_dbm=-8.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=0.8709, m1_vdg_v=0.7642, m1_vgs_v=1.127, m2_vds_v=1.5489, m2_vdg_v=1.2042, m2_vgs_v=0.8782, m3_vds_v=0.8709, m3_vdg_v=0.7916, m3_vgs_v=0.6283, m2_vdb_v=2.4328, vds_max_v=1.5489, gate_max_v=1.2042, margin_v=-0.0489, drift_mv=0.9148
stress ff_cold code=23.0 pin_dbm=-7.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=0.8932, m1_vdg_v=0.8417, m1_vgs_v=1.1652, m2_vds_v=1.5993, m2_vdg_v=1.2758, m2_vgs_v=0.9363, m3_vds_v=0.8932, m3_vdg_v=0.8496, m3_vgs_v=0.6598, m2_vdb_v=2.5062, vds_max_v=1.5993, gate_max_v=1.2758, margin_v=-0.0993, drift_mv=1.1398
stress ff_cold code=23.0 pin_dbm=-6.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=0.9167, m1_vdg_v=0.9237, m1_vgs_v=1.2093, m2_vds_v=1.6491, m2_vdg_v=1.3462, m2_vgs_v=0.9968, m3_vds_v=0.9167, m3_vdg_v=0.915, m3_vgs_v=0.6965, m2_vdb_v=2.5787, vds_max_v=1.6491, gate_max_v=1.3462, margin_v=-0.1491, drift_mv=1.1981
stress ff_cold code=23.0 pin_dbm=-5.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=0.9401, m1_vdg_v=1.0129, m1_vgs_v=1.2612, m2_vds_v=1.7017, m2_vdg_v=1.4165, m2_vgs_v=1.0579, m3_vds_v=0.9401, m3_vdg_v=0.9881, m3_vgs_v=0.7399, m2_vdb_v=2.6502, vds_max_v=1.7017, gate_max_v=1.4165, margin_v=-0.2017, drift_mv=1.1085
stress ff_cold code=23.0 pin_dbm=-3.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=1.0124, m1_vdg_v=1.2156, m1_vgs_v=1.3971, m2_vds_v=1.8087, m2_vdg_v=1.5486, m2_vgs_v=1.1818, m3_vds_v=1.0124, m3_vdg_v=1.1703, m3_vgs_v=0.854, m2_vdb_v=2.7859, vds_max_v=1.8087, gate_max_v=1.5486, margin_v=-0.3087, drift_mv=1.3982
stress ff_cold code=23.0 pin_dbm=0.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=1.1495, m1_vdg_v=1.6038, m1_vgs_v=1.7212, m2_vds_v=1.9392, m2_vdg_v=1.6987, m2_vgs_v=1.3389, m3_vds_v=1.1495, m3_vdg_v=1.5734, m3_vgs_v=1.1291, m2_vdb_v=2.9394, vds_max_v=1.9392, gate_max_v=1.7212, margin_v=-0.4392, drift_mv=1.963
stress ff_cold code=23.0 pin_dbm=3.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=1.2782, m1_vdg_v=2.136, m1_vgs_v=2.2265, m2_vds_v=2.0227, m2_vdg_v=1.7918, m2_vgs_v=1.4444, m3_vds_v=1.2782, m3_vdg_v=2.11, m3_vgs_v=1.5599, m2_vdb_v=3.035, vds_max_v=2.0227, gate_max_v=2.2265, margin_v=-0.6265, drift_mv=2.0471
stress ff_cold code=23.0 pin_dbm=5.0: d_dc_v=1.2842, x_dc_v=0.70306, vcas_dc_v=1.2041, g1_dc_v=0.81939, m1_vds_v=1.3705, m1_vdg_v=2.5958, m1_vgs_v=2.6802, m2_vds_v=2.0682, m2_vdg_v=1.8389, m2_vgs_v=1.4956, m3_vds_v=1.3705, m3_vdg_v=2.5353, m3_vgs_v=1.9439, m2_vdb_v=3.0833, vds_max_v=2.0682, gate_max_v=2.6802, margin_v=-1.0802, drift_mv=2.6294
Not a sign-off. Configured netlists; runs in build/signoff/stress_ff_cold/spec
```

## 4. ff_hot and ss_cold

ff_hot shares ff_cold's 1.32 V with about 1 dB less gain, and ss_cold shares ss_hot's
1.08 V. Both were run at -9 and -8 dBm, each at its process's held code, with the same bench:

```
signoff sim signoff/lna.toml stress --corner ff_hot --at code=23 --at pin_dbm=-9,-8 -j 2 --out build/signoff/stress_ff_hot
signoff sim signoff/lna.toml stress --corner ss_cold --at code=6 --at pin_dbm=-9,-8 -j 2 --out build/signoff/stress_ss_cold
```

Each pair took 5 min on two cores. The largest voltages at ff_hot, in V, are listed below.

| Input | M1 VDS | M1 VDG | M1 VGS | M2 VDS | M2 VDG | M2 VGS | M3 VDS | M3 VDG | M3 VGS | D to VSS | Margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -9 dBm | 0.847 | 0.684 | 1.118 | 1.396 | 1.114 | 0.697 | 0.847 | 0.868 | 0.542 | 2.256 | +104 mV |
| -8 dBm | 0.865 | 0.761 | 1.156 | 1.454 | 1.190 | 0.750 | 0.865 | 0.922 | 0.573 | 2.335 | +46 mV |

The largest voltages at ss_cold, in V, are listed below.

| Input | M1 VDS | M1 VDG | M1 VGS | M2 VDS | M2 VDG | M2 VGS | M3 VDS | M3 VDG | M3 VGS | D to VSS | Margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -9 dBm | 0.605 | 0.891 | 1.221 | 1.200 | 0.741 | 0.766 | 0.605 | 0.461 | 0.701 | 1.820 | +300 mV |
| -8 dBm | 0.619 | 0.955 | 1.257 | 1.244 | 0.793 | 0.809 | 0.619 | 0.510 | 0.731 | 1.880 | +256 mV |

Both corners stay within the limits at -8 dBm, where ff_cold does not, with M2's VDS at
1.454 V at ff_hot and 1.244 V at ss_cold. Neither is worse than ff_cold, so ff_cold's -9 dBm
is the least rating of the five corners. The printed figures follow.

```
stress ff_hot code=23.0 pin_dbm=-9.0: d_dc_v=1.2783, x_dc_v=0.70245, vcas_dc_v=1.1228, g1_dc_v=0.80378, m1_vds_v=0.8467, m1_vdg_v=0.6836, m1_vgs_v=1.1183, m2_vds_v=1.3962, m2_vdg_v=1.1136, m2_vgs_v=0.6971, m3_vds_v=0.8467, m3_vdg_v=0.8675, m3_vgs_v=0.5421, m2_vdb_v=2.2565, vds_max_v=1.3962, gate_max_v=1.1183, margin_v=0.1038, drift_mv=0.6264
stress ff_hot code=23.0 pin_dbm=-8.0: d_dc_v=1.2783, x_dc_v=0.70245, vcas_dc_v=1.1228, g1_dc_v=0.80378, m1_vds_v=0.8652, m1_vdg_v=0.7607, m1_vgs_v=1.1558, m2_vds_v=1.4545, m2_vdg_v=1.1898, m2_vgs_v=0.7505, m3_vds_v=0.8652, m3_vdg_v=0.922, m3_vgs_v=0.5734, m2_vdb_v=2.3351, vds_max_v=1.4545, gate_max_v=1.1898, margin_v=0.0455, drift_mv=1.0344
Not a sign-off. Configured netlists; runs in build/signoff/stress_ff_hot/spec
stress ss_cold code=6.0 pin_dbm=-9.0: d_dc_v=1.0475, x_dc_v=0.49063, vcas_dc_v=1.0722, g1_dc_v=0.91651, m1_vds_v=0.6048, m1_vdg_v=0.8914, m1_vgs_v=1.2214, m2_vds_v=1.2001, m2_vdg_v=0.741, m2_vgs_v=0.7662, m3_vds_v=0.6048, m3_vdg_v=0.461, m3_vgs_v=0.7005, m2_vdb_v=1.8203, vds_max_v=1.2001, gate_max_v=1.2214, margin_v=0.2999, drift_mv=0.2454
stress ss_cold code=6.0 pin_dbm=-8.0: d_dc_v=1.0475, x_dc_v=0.49063, vcas_dc_v=1.0722, g1_dc_v=0.91651, m1_vds_v=0.6188, m1_vdg_v=0.955, m1_vgs_v=1.2571, m2_vds_v=1.2441, m2_vdg_v=0.7932, m2_vgs_v=0.8093, m3_vds_v=0.6188, m3_vdg_v=0.5101, m3_vgs_v=0.7312, m2_vdb_v=1.88, vds_max_v=1.2441, gate_max_v=1.2571, margin_v=0.2559, drift_mv=0.3215
Not a sign-off. Configured netlists; runs in build/signoff/stress_ss_cold/spec
```
