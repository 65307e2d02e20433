# Gain re-split candidates

Two splits of the gain between the cascode and the output tank were compared. Both have
the tank's return repair (Ld on the undamped 96 pF, the damping rsil in the VDD feed) and
the two ground pads. Their S-parameters, X and M1's margin come from
`signoff sim signoff/lna.toml ac package package_stage margin -j 4` (A) and
`-j 7` with iref added (B) on the extracted core of each, at ss_hot (ss, 1.08 V, 85 C),
codes 0, 16 and 31. Their transistor trims come from `signoff sim signoff/lna.toml trim
--corner tt -j 1` on the extracted core (B: `make trim-corners-extracted` at its commit).
Candidate B is the one that the review proposed, with the gate rsil that its stage needed
on the package.

## S-parameters and headroom at ss_hot, 1.08 V, extracted

| Candidate | S21 ideal | S21 packaged | S11 ideal | S22 ideal | S22 packaged | X | M1 VDS - VDSAT |
|---|---|---|---|---|---|---|---|
| A, kept: M2 1536 um, MC2 6.4 um, Ld 2.2 nH, C1 1 pF, Lg 10.9 nH, no gate rsil | 11.18 dB | 11.342 dB | -19.254 dB | -12.686 dB | -12.377 dB | 0.53635..0.53697 V | 0.1829 V |
| B, re-split: M2 1024 um, MC2 4.3 um, Ld 3.0 nH, C1 0.6 pF, Lg 11.1 nH, 23 ohm gate rsil | 11.055 dB | 11.245 dB | -10.627 dB | -12.154 dB | -12.362 dB | 0.5176..0.51829 V | 0.1642 V |

## Trim at tt, extracted

```
A (MD 1:1): trim tt: best_code=13, iip3_dbm=16.741, iip3_code0_dbm=1.8908, boost_db=14.851
B (MD 1:1): trim tt: best_code=11, iip3_dbm=0.1241, iip3_code0_dbm=-1.3498, boost_db=1.474, iip3_at_m20dbm_dbm=-6.9839
```

## Which change costs the IIP3, schematic trims at tt

Each line is `signoff sim signoff/lna.toml trim --corner tt -j 3 --schematic` in a copy of
the project with the change named; every copy keeps Lg at 11.1 nH. On the schematic, the design before this work trims at
code 17 to 8.21 dBm with a boost of 7.14 dB.

| Copy | best code | trimmed IIP3 | code 0 | boost | at -20 dBm |
|---|---|---|---|---|---|
| B as a whole (re-split, 23 ohm gate rsil, MD 1:1) | 7 | -0.0487 dBm | -1.3335 dBm | 1.2848 dB | -7.6156 dBm |
| B without the gate rsil | 5 | 1.6195 dBm | 0.3971 dBm | 1.2225 dB | -8.458 dBm |
| B with the old tank (Ld 2.2 nH, C1 1 pF) | 31 | 3.5352 dBm | 0.0023 dBm | 3.533 dB | 2.8884 dBm |
| B with the old M2 and MC2 | 17 | 2.268 dBm | -0.5545 dBm | 2.8224 dB | -3.8261 dBm |
| B with MD 1:2 | 3 | -0.0526 dBm | -1.3335 dBm | 1.2809 dB | -7.589 dBm |
| A with the 23 ohm gate rsil, MD 1:2 | 31 | 3.2951 dBm | -0.413 dBm | 3.7081 dB | 1.5212 dBm |
| A, MD 1:2 | 21 | 7.7814 dBm | 1.1095 dBm | 6.672 dB | 3.1229 dBm |
| M2 1024 um with the old tank, no gate rsil, MD 1:2 | 31 | 6.3929 dBm | 0.8809 dBm | 5.512 dB | 6.1609 dBm |
| M2 1536 um with the new tank, no gate rsil, MD 1:2 | 4 | 5.0168 dBm | 1.4763 dBm | 3.5404 dB | -7.0735 dBm |

The gate rsil alone takes the boost from 6.7 to 3.7 dB (A with and without it), and the
larger tank alone takes the -20 dBm point from +3.1 to -7.1 dBm. Candidate A is kept.
