# Corner records on the extracted core

These figures come from the ac, rx, wake, margin and iref benches at the five locked corners,
on the circuit of commit 5962151 with the drawn core in place of its schematic. The core is
extracted from build/gds/lna_core.gds, which was not rebuilt for this record. The rest of the
amplifier (cells/lna.sp, with Ld at 2.2 nH, the 100 ohm and 0.15 pF snubber on D, the
inductors, the MIM capacitors and the rsil resistors) is the same schematic as in
runs/corners_schematic.md.

## 1. Method

The runs use a scratch copy of signoff/lna.toml, saved outside the project, which differs
from it in two lines. Its include names signoff/lna.limits.toml by its absolute path, since
the copy lies outside the project, and its [library] table carries the layout key:

```toml
[library]
cells = ["lna_core"]
schematic = "cells/{cell}.sp"
layout = "build/gds/{cell}.gds"
```

Each bench was run at each corner on its own, from the project's root, into its own folder:

```
signoff sim EXTRACTED.toml BENCH --corner CORNER -j 1 --out DIR
```

In every run, signoff extracted the core with Magic and compared it with cells/lna_core.sp
in netgen, which reported that the circuits match uniquely. The extraction holds the devices
with their drawn diffusion areas and 241 capacitors, and no resistors (the extraction script
sets `extract no resistance`). The corners are those of section 1 of
runs/corners_schematic.md.

## 2. Results

The table below gives every figure at each corner, in the form of the schematic record. The
band figures are the worst over codes 0, 16 and 31 and over 2.402 to 2.480 GHz, and mu is the
least from 0.1 to 10 GHz. Where a figure is a worst case, the frequency and code at which it
falls follow in parentheses. The operating point figures are from the ac bench, except the
power-down current, which is from the rx bench. Every supply current includes the 50 uA that
the bench's ideal source feeds into IREF. The last three rows are from the iref bench at
code 0.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| S21, least in band (dB) | 13.21 (2.480 GHz, code 0) | 11.34 (2.480 GHz, code 0) | 12.53 (2.480 GHz, code 0) | 13.33 (2.402 GHz, code 0) | 14.32 (2.402 GHz, code 0) |
| S21 at 2.402 GHz, least code (dB) | 13.30 | 11.58 | 12.76 | 13.33 | 14.32 |
| S21 at 2.480 GHz, least code (dB) | 13.21 | 11.34 | 12.53 | 13.50 | 14.45 |
| S11, greatest in band (dB) | -21.26 (2.402 GHz, code 0) | -19.38 (2.480 GHz, code 31) | -17.79 (2.480 GHz, code 31) | -15.45 (2.402 GHz, code 0) | -15.83 (2.402 GHz, code 0) |
| NF, greatest in band (dB) | 2.57 (2.480 GHz, code 0) | 3.05 (2.480 GHz, code 0) | 2.26 (2.480 GHz, code 0) | 2.90 (2.480 GHz, code 0) | 2.23 (2.480 GHz, code 0) |
| mu of the amplifier, least | 1.0264 (10.000 GHz, code 0) | 1.0218 (10.000 GHz, code 0) | 1.0249 (10.000 GHz, code 0) | 1.0274 (10.000 GHz, code 0) | 1.0321 (10.000 GHz, code 0) |
| mu of M1's stage, least | 1.0244 (10.000 GHz, code 0) | 1.0257 (10.000 GHz, code 0) | 1.0217 (10.000 GHz, code 0) | 1.0223 (10.000 GHz, code 0) | 1.0147 (10.000 GHz, code 0) |
| S22, greatest in band (dB) | -11.83 (2.402 GHz, code 0) | -11.58 (2.480 GHz, code 0) | -10.58 (2.480 GHz, code 0) | -10.68 (2.402 GHz, code 0) | -10.08 (2.402 GHz, code 0) |
| S12, greatest in band (dB) | -36.55 (2.480 GHz, code 0) | -36.50 (2.455 GHz, code 0) | -38.78 (2.455 GHz, code 16) | -35.63 (2.480 GHz, code 0) | -37.38 (2.480 GHz, code 0) |
| Transient gain, code 31 (dB) | 13.83 | 12.05 | 13.12 | 14.10 | 14.96 |
| Receive power, code 31 (mW) | 8.48 | 6.74 | 6.67 | 10.01 | 10.06 |
| Wake-up, code 16 (us) | 1.032 | 1.261 | 1.194 | 0.988 | 0.868 |
| Wake-up, supply current part (us) | 1.032 | 1.261 | 1.194 | 0.988 | 0.868 |
| Wake-up, M3 gate part (us) | 0.180 | 0.325 | 0.247 | 0.179 | 0.145 |
| M1 margin, least code (V) | 0.285 | 0.184 | 0.182 | 0.319 | 0.366 |
| M2 margin, least code (V) | 0.408 | 0.378 | 0.462 | 0.435 | 0.472 |
| IREF pin, enabled (V) | 0.405 | 0.437 | 0.464 | 0.348 | 0.377 |
| IREF pin, power-down (V) | 0.405 | 0.437 | 0.464 | 0.348 | 0.377 |
| Supply current, code 0 (mA) | 6.766 | 6.011 | 5.955 | 7.213 | 7.249 |
| Supply current, code 16 (mA) | 6.902 | 6.111 | 6.046 | 7.388 | 7.420 |
| Supply current, code 31 (mA) | 7.020 | 6.200 | 6.130 | 7.534 | 7.567 |
| Supply current, power-down (uA) | 50.00 | 50.01 | 50.00 | 50.18 | 50.00 |
| M1 current, ideal IREF source (mA) | 6.450 | 5.747 | 5.696 | 6.848 | 6.872 |
| M1 current, IREF from the PMOS mirror (mA) | 6.466 | 5.735 | 5.678 | 6.898 | 6.927 |
| M1 current error, mirror (%) | +0.25 | -0.20 | -0.32 | +0.73 | +0.80 |

## 3. Notes

Every limit row is met at every corner. The least S21 is 11.34 dB and the greatest NF is
3.05 dB, both at ss_hot. The greatest S11 is -15.45 dB at ff_hot, the least M1 margin is
0.182 V at ss_cold, and the least transient gain is 12.05 dB at ss_hot. The longest wake-up
is 1.261 us at ss_hot. M1's current with the mirror stays within -0.32% (ss_cold) and
+0.80% (ff_cold) of the ideal case.

The least mu is 1.0147, of M1's stage at ff_cold, against 1.0477 on the schematic. It falls
at 10 GHz, the top of the swept range, at every corner, and it is still falling there (from
1.0163 at 8.91 GHz to 1.0147 at 10 GHz at ff_cold). The minimum over frequency therefore lies
above the range that the stability row names, and this record does not show how far it
falls. The worst code is 0 at every corner, but the three codes differ in mu by less than
0.0002.

Against the schematic, S21 is higher at every corner, by 0.19 dB at ss_hot up to 1.00 dB at
ff_hot. Its least value falls at 2.480 GHz at tt, ss_hot and ss_cold, and at 2.402 GHz at
the fast corners. The greatest S22 is -10.08 dB (ff_cold), and the greatest S12 is
-35.63 dB (ff_hot, 2.480 GHz, code 0).

The margins, the IREF pin voltages, the enabled supply currents and every figure of the iref
bench equal those of the schematic to the digits given. The power-down current differs from
the schematic's by less than 6 nA.

The receive power at code 31 is 10.01 mW at ff_hot and 10.06 mW at ff_cold. The power row
holds at tt alone (8.48 mW there), but `signoff sim --corner` judges it at the named corner,
so it reported the row as missed at both fast corners and exited with 1 on those two rx runs.
Every other run exited with 0.

The wake-up time is set by the supply current at every corner. The M3 gate settles within
0.33 us.
