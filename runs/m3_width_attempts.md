# M3 width against the spread of best codes

The model bench's best code was recorded for fixed-seed mismatch samples with M3 and MD
at several widths: 30 samples at tt (`signoff sim signoff/lna.toml model --corner tt
--samples 30`) and 10 samples at ss_hot and ff_hot (`--corner ss_hot,ff_hot --samples
10`), each in a scratch copy of the project with the sizes named. The schematic rows ran
with --schematic; the extracted rows ran on the core drawn with those sizes. The
specification asks for best codes within 2 to 29; the ten-sample records aim at 4 to 27.
Run folders outside the project are shown as <scratch>.

| M3 | MD | View | tt, 30 samples | ss_hot, 10 | ff_hot, 10 |
|---|---|---|---|---|---|
| 96 um | 80 um | schematic | 13 to 31 | 5 to 9 | 16 to 30 |
| 96 um | 80 um | extracted (runs/mc_model_tt.log, runs/model_samples.log) | 12 to 31 | 5 to 7 | 20 to 26 |
| 120 um | 100 um | schematic | 10 to 17 | 5 to 9 | 18 to 31 |
| 144 um | 120 um | schematic | 10 to 17 | 5 to 9 | 16 to 28 |
| 144 um | 120 um | extracted | 9 to 13 | 5 to 7 | 13 to 30 |
| 144 um | 104 um | extracted | 8 to 12 | 4 to 7 | 15 to 31 |
| 192 um | 160 um | extracted | 10 to 15 | 6 to 8 | 19 to 27 |

Per-sample codes of the extracted rows at ff_hot, samples 1 to 10:

- M3 144 um, MD 120 um: 30, 23, 21, 29, 16, 17, 19, 20, 13, 17. Samples 1 and 4 rise
  slowly to codes 28 to 30 with no distinct null (+14.1 to +14.9 dBm from code 24 on).
- M3 144 um, MD 104 um: 28, 23, 26, 31, 20, 17, 15, 15, 17, 22. Sample 4 has its null at
  code 14 (+12.44 dBm), falls to +12.04 dBm at code 22 and rises to +12.85 dBm at code 31.
- M3 192 um, MD 160 um: 26, 20, 19, 21, 20, 27, 26, 25, 23, 20; ss_hot 8, 7, 8, 7, 7, 7,
  7, 7, 6, 7.

The 192 um row ran while Cex changed from 9 to 7 um square (design note 31), so its
trim-point IIP3 figures are not used; the committed records are runs/mc_model_tt.log and
runs/model_samples.log.

With Cex at 7 um square (design note 31) and M3 at 192 um, the sign-off's three samples a
corner at ff_hot and ff_cold took code 31 in sample 1, whose IIP3 rose from +0.86 to
+10.07 dBm across the codes with no null. Three MD widths were then run with the model
bench's three samples at tt, ss_hot and ff_hot (`signoff sim signoff/lna.toml model
--corner tt,ss_hot,ff_hot`), extracted:

| Cex | MD | tt, 3 samples | ss_hot, 3 | ff_hot, 3 |
|---|---|---|---|---|
| 7 um | 160 um (5:6) | 16, 12, 13 | 7, 6, 8 | 31, 20, 19 |
| 7 um | 128 um (2:3) | 12, 9, 12 | 6, 4, 7 | 20, 19, 20 |
| 7 um | 120 um (5:8) | 8 to 11 | 4 to 6 | 16 to 20 |
| 8 um | 136 um (17:24) | 9 to 14 | 5 to 8 | 16 to 28 |

MD at 128 um (2:3 of M3) keeps the fast samples' nulls at codes 19 and 20 with the slow
samples at 4 and up; it is the design's. The 30- and 10-sample records of this design are
runs/mc_model_tt.log and runs/model_samples.log.
