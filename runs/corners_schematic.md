# Corner records on the schematic

These figures come from the ac, rx, wake, margin and iref benches at the five locked corners,
on the schematic of commit 5962151. The circuit is cells/lna.sp (Ld at 2.2 nH, with the
100 ohm and 0.15 pF snubber from D to VSS) around cells/lna_core.sp (transistors alone, without
the estimated wire loads). The iref bench is benches/iref.sp, whose outside mirror has both
devices at L = 2 um. Each bench was run at each corner on its own, from the project's root,
into its own folder:

```
signoff sim signoff/lna.toml BENCH --schematic --corner CORNER -j 1 --out DIR
```

## 1. Corners

The corners are those of the locked limits.

| Corner | MOS | Passives | VDD | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.20 V | 27 C |
| ss_hot | ss | wcs | 1.08 V | 85 C |
| ss_cold | ss | wcs | 1.08 V | -40 C |
| ff_hot | ff | bcs | 1.32 V | 85 C |
| ff_cold | ff | bcs | 1.32 V | -40 C |

## 2. Results

The table below gives every figure at each corner. The band figures are the worst over
codes 0, 16 and 31 and over 2.402 to 2.480 GHz, and mu is the least from 0.1 to 10 GHz.
Where a figure is a worst case, the frequency and code at which it falls follow in
parentheses, as the ac bench's post script reports them. The operating point figures are
from the ac bench, except the power-down current, which is from the rx bench. Every supply
current includes the 50 uA that the bench's ideal source feeds into IREF. The last three
rows are from the iref bench at code 0, where the error is M1's current with IREF fed from
the PMOS mirror, in percent of M1's current with the ideal source.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| S21, least in band (dB) | 12.64 (2.402 GHz, code 0) | 11.15 (2.402 GHz, code 0) | 12.26 (2.402 GHz, code 0) | 12.33 (2.402 GHz, code 0) | 13.33 (2.402 GHz, code 0) |
| S21 at 2.402 GHz, least code (dB) | 12.64 | 11.15 | 12.26 | 12.33 | 13.33 |
| S21 at 2.480 GHz, least code (dB) | 12.95 | 11.31 | 12.41 | 12.90 | 13.85 |
| S11, greatest in band (dB) | -14.57 (2.402 GHz, code 0) | -17.64 (2.402 GHz, code 0) | -19.05 (2.402 GHz, code 0) | -11.44 (2.402 GHz, code 0) | -12.06 (2.402 GHz, code 0) |
| NF, greatest in band (dB) | 2.55 (2.480 GHz, code 0) | 2.98 (2.480 GHz, code 0) | 2.22 (2.480 GHz, code 0) | 2.89 (2.480 GHz, code 0) | 2.23 (2.480 GHz, code 0) |
| mu of the amplifier, least | 1.0515 (10.000 GHz, code 31) | 1.0477 (10.000 GHz, code 31) | 1.0504 (10.000 GHz, code 31) | 1.0529 (10.000 GHz, code 31) | 1.0565 (10.000 GHz, code 31) |
| mu of M1's stage, least | 1.0872 (10.000 GHz, code 31) | 1.0939 (10.000 GHz, code 31) | 1.0862 (10.000 GHz, code 31) | 1.0849 (10.000 GHz, code 31) | 1.0713 (10.000 GHz, code 31) |
| S22, greatest in band (dB) | -8.06 (2.402 GHz, code 0) | -9.09 (2.402 GHz, code 0) | -8.41 (2.402 GHz, code 0) | -6.65 (2.402 GHz, code 0) | -6.66 (2.402 GHz, code 0) |
| S12, greatest in band (dB) | -38.96 (2.480 GHz, code 16) | -38.84 (2.480 GHz, code 16) | -41.34 (2.480 GHz, code 16) | -38.39 (2.480 GHz, code 16) | -40.11 (2.480 GHz, code 16) |
| Transient gain, code 31 (dB) | 13.37 | 11.81 | 12.78 | 13.32 | 14.16 |
| Receive power, code 31 (mW) | 8.49 | 6.74 | 6.68 | 10.01 | 10.07 |
| Wake-up, code 16 (us) | 1.027 | 1.255 | 1.188 | 0.983 | 0.864 |
| Wake-up, supply current part (us) | 1.027 | 1.255 | 1.188 | 0.983 | 0.864 |
| Wake-up, M3 gate part (us) | 0.203 | 0.324 | 0.241 | 0.181 | 0.141 |
| M1 margin, least code (V) | 0.285 | 0.184 | 0.182 | 0.319 | 0.366 |
| M2 margin, least code (V) | 0.408 | 0.378 | 0.462 | 0.435 | 0.472 |
| IREF pin, enabled (V) | 0.405 | 0.437 | 0.464 | 0.348 | 0.377 |
| IREF pin, power-down (V) | 0.405 | 0.437 | 0.464 | 0.348 | 0.377 |
| Supply current, code 0 (mA) | 6.766 | 6.011 | 5.955 | 7.213 | 7.249 |
| Supply current, code 16 (mA) | 6.902 | 6.111 | 6.046 | 7.388 | 7.420 |
| Supply current, code 31 (mA) | 7.020 | 6.200 | 6.130 | 7.534 | 7.567 |
| Supply current, power-down (uA) | 50.00 | 50.01 | 50.00 | 50.18 | 50.01 |
| M1 current, ideal IREF source (mA) | 6.450 | 5.747 | 5.696 | 6.848 | 6.872 |
| M1 current, IREF from the PMOS mirror (mA) | 6.466 | 5.735 | 5.678 | 6.898 | 6.927 |
| M1 current error, mirror (%) | +0.25 | -0.20 | -0.32 | +0.73 | +0.80 |

## 3. Notes

Every limit row is met at every corner. The least S21 is 11.15 dB and the greatest NF is
2.98 dB, both at ss_hot. The greatest S11 is -11.44 dB at ff_hot, the least M1 margin is
0.182 V at ss_cold, and the least transient gain is 11.81 dB at ss_hot. The longest wake-up
is 1.255 us at ss_hot. M1's current with the mirror stays within -0.32% (ss_cold) and
+0.80% (ff_cold) of the ideal case, against the 2% of the row iref_mirror.

The least S21 and the greatest S11 fall at 2.402 GHz and code 0 at every corner, and S21
is greater at 2.480 GHz than at 2.402 GHz at every corner. At tt it rises through the band,
from 12.64 dB to 12.95 dB. On the extracted core the least S21 moves to 2.480 GHz at tt and
at both slow corners (runs/corners_extracted.md).

S22 has no limit row. Its greatest value is -6.65 dB at ff_hot and -6.66 dB at ff_cold, both
at 2.402 GHz.

The least mu of both the amplifier and M1's stage falls at 10 GHz, the top of the swept
range, at every corner. Mu is still falling there (for the amplifier at tt, from 1.0588 at
8.91 GHz to 1.0515 at 10 GHz), so its minimum over frequency lies above the range that the
stability row names. The three codes differ in mu by less than 0.0004.

The receive power at code 31 is 10.01 mW at ff_hot and 10.07 mW at ff_cold. The power row
holds at tt alone (8.49 mW there). `signoff sim --corner` judges every row at the named
corner, so it reported the power row as missed at both fast corners and exited with 1 on
those two rx runs. Every other run exited with 0.

The wake-up time is set by the supply current at every corner. The M3 gate settles within
0.33 us.
