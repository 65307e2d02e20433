# Trim records at the corners

These records are transistor two-tone runs of the trim bench (benches/trim.py) on the
schematic of commit fa4125c (the core's estimated wire loads removed once it was drawn).
Every record in sections 1 to 6 was made by the make target named beside it, which runs
`signoff sim signoff/lna.toml trim --schematic -j 1` into its own folder build/signoff/NAME
and writes runs/NAME.log, with signoff's summary first and then the bench's own output
from each run. Section 7 gives the search on the extracted core. Unless a section says
otherwise, the tones are at 2.44 and 2.48 GHz, -25 dBm each, and IIP3 is the lower of the
two IM3 sides, referred to available source power.

## 1. Codes 0 and 31 at the corners

The trim deck converged at every locked corner at both ends of the code range
(`make corners`, runs/codes_corners.log). The IIP3 at each is given below.

| Corner | Code 0 | Code 31 |
|---|---|---|
| tt | +1.06 dBm | +7.19 dBm |
| ss_hot | +0.71 dBm | +5.86 dBm |
| ss_cold | +0.56 dBm | +13.63 dBm |
| ff_hot | +0.91 dBm | +3.87 dBm |
| ff_cold | +0.97 dBm | +3.10 dBm |

## 2. Trim at the 27 C point of each process

The production search was run at the 27 C, 1.2 V point of each process, with the passives
of that process's corners (`make trim-corners`). It runs a coarse grid of nine codes, then
the neighbours of the best one, then the best code at half the time step. It took 16 runs at
tt and at ff. At ss the coarse grid's best code was 31, the top of the range, so only codes
29 and 30 were added and the search took 12 runs. The 32-code sweep at the same points
(`make sweep`) found the same best codes. Its curves are in doc/img/iip3_code.png. The
results are given below.

| Process | Passives | Record | Best code | IIP3, best code | IIP3, code 0 | Boost | Half step |
|---|---|---|---|---|---|---|---|
| tt | typical | trim_tt, sweep_tt | 17 | +8.21 dBm | +1.06 dBm | 7.14 dB | -0.01 dB |
| ss | wcs | trim_ss_27c, sweep_ss_27c | 31 | +10.31 dBm | +1.47 dBm | 8.84 dB | +0.03 dB |
| ff | bcs | trim_ff_27c, sweep_ff_27c | 9 | +5.72 dBm | +0.66 dBm | 5.06 dB | -0.01 dB |

The three curves differ in shape. At tt the curve is flat over the middle of the range.
Codes 5 to 25 lie within 0.5 dB of the best one and codes 6 to 21 within 0.1 dB, with a
shallow dip to +8.17 dBm at code 11 between +8.21 dBm at codes 7 and 17. At ff the curve
peaks at codes 8 and 9, both at +5.72 dBm. Codes 7 to 12 lie within 0.1 dB of the best one
and codes 5 to 20 within 0.5 dB. The boost at ff is 5.06 dB, the most of any code, which is
below the 6 dB of row iip3_boost, and both ff records report that row as missed on the
schematic.

At ss the curve has two maxima. The IM3 nulls at code 3, where the IIP3 reaches +9.19 dBm
against +8.35 and +7.99 dBm at codes 2 and 4, and both sides gain more than 7.5 dB over
code 0. Past the null the IIP3 falls to +5.85 dBm at code 10. A broad rise then carries it
to +10.31 dBm at code 31, which is the best code. The curve still climbs by 0.26 dB per
code at code 31, so the ss best code lies at the top end of the range, outside the aim of
4 to 27.

## 3. Held code at the corners' own points

Each process's best code was held at its own corners' supply and temperature
(`make hold PROCESS=P CODE=N`, runs/hold_tt.log, hold_ss.log, hold_ff.log). The table
below gives the IIP3 at code 0 and at the held code.

| Point | Held code | IIP3, code 0 | IIP3, held code |
|---|---|---|---|
| tt, -40 C | 17 | +1.02 dBm | +7.47 dBm |
| tt, 27 C | 17 | +1.06 dBm | +8.21 dBm |
| tt, 85 C | 17 | +1.11 dBm | +5.61 dBm |
| ss_hot | 31 | +0.71 dBm | +5.86 dBm |
| ss_cold | 31 | +0.56 dBm | +13.63 dBm |
| ff_hot | 9 | +0.91 dBm | +4.07 dBm |
| ff_cold | 9 | +0.97 dBm | +6.23 dBm |

The held code 31 gives 7.77 dB more IIP3 at ss_cold than at ss_hot. The least held IIP3 is
+4.07 dBm, at ff_hot.

## 4. Mismatch

Three fixed-seed mismatch samples were searched at each process's 27 C point
(`make mc-trim PROCESS=P`, runs/mc_trim_P.log). Sample N runs with seed N at every point,
so a sample is the same part at its trim point and at its corners. The held code 18 of the
first tt sample, for instance, reads +7.53 dBm at 27 C in both records. The nominal run in
each record repeats section 2. The samples are given below.

| Process | Sample | Best code | IIP3, best code | IIP3, code 0 | Boost |
|---|---|---|---|---|---|
| tt | 1 | 18 | +7.53 dBm | +0.99 dBm | 6.54 dB |
| tt | 2 | 28 | +7.00 dBm | +0.82 dBm | 6.19 dB |
| tt | 3 | 9 | +9.43 dBm | +1.21 dBm | 8.22 dB |
| ss | 1 | 31 | +12.03 dBm | +1.35 dBm | 10.68 dB |
| ss | 2 | 31 | +11.43 dBm | +1.03 dBm | 10.41 dB |
| ss | 3 | 30 | +9.87 dBm | +1.68 dBm | 8.20 dB |
| ff | 1 | 8 | +5.41 dBm | +0.61 dBm | 4.81 dB |
| ff | 2 | 8 | +5.09 dBm | +0.52 dBm | 4.57 dB |
| ff | 3 | 8 | +6.24 dBm | +0.80 dBm | 5.44 dB |

The second tt sample has a flat curve, with every searched code from 8 to 31 between +6.58
and +7.00 dBm, so its best code moves to 28 on a fraction of a decibel. At ss every sample
rises to the top of the range, as the nominal curve does. The third ss sample peaks at code
30, 0.02 dB above code 31. At ff every sample's best code is 8, and every sample's boost is
below 6 dB.

Each sample's code was then held at its own corners (`make mc-hold PROCESS=P
CODES=1:N,2:N,3:N`, runs/mc_hold_P.log). The held codes of samples 1, 2 and 3 are 18, 28
and 9 at tt, 31, 31 and 30 at ss, and 8, 8 and 8 at ff. The held IIP3 is given below, with
code 0 of the same sample in parentheses.

| Point | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| tt, -40 C | +6.93 dBm (+0.96) | +5.23 dBm (+0.85) | +8.87 dBm (+1.16) |
| tt, 27 C | +7.53 dBm (+0.99) | +7.00 dBm (+0.82) | +9.43 dBm (+1.21) |
| tt, 85 C | +5.19 dBm (+1.02) | +4.71 dBm (+0.73) | +6.43 dBm (+1.30) |
| ss_hot | +5.95 dBm (+0.62) | +5.52 dBm (+0.33) | +6.57 dBm (+0.89) |
| ss_cold | +11.72 dBm (+0.45) | +10.30 dBm (+0.25) | +10.95 dBm (+0.73) |
| ff_hot | +3.66 dBm (+0.79) | +2.98 dBm (+0.47) | +4.91 dBm (+1.17) |
| ff_cold | +6.56 dBm (+0.93) | +7.76 dBm (+0.93) | +6.07 dBm (+1.08) |

The least held IIP3 of any sample is +2.98 dBm, at ff_hot in the second sample.

## 5. Headroom on the envelope

With TRIM_ENVELOPE=1 the bench saves X, S and D of the core and gives the least
instantaneous VDS of M1 (X - S) and M2 (D - X) over the 25 ns window, beside the VDS and
VDSAT of each at the bias point (`make envelope CODE_SS=31 CODE_FF=9`,
runs/envelope_ss_hot.log, envelope_ff_hot_1v08.log). The figures are given below.

| Point | Code | IIP3 | Device | VDS at bias | Least VDS | VDSAT | Least margin |
|---|---|---|---|---|---|---|---|
| ss_hot | 31 | +5.86 dBm | M1 | 0.532 V | 0.486 V | 0.349 V | 0.138 V |
| ss_hot | 31 | +5.86 dBm | M2 | 0.523 V | 0.323 V | 0.144 V | 0.178 V |
| ff_hot at 1.08 V | 9 | +2.84 dBm | M1 | 0.582 V | 0.526 V | 0.367 V | 0.159 V |
| ff_hot at 1.08 V | 9 | +2.84 dBm | M2 | 0.472 V | 0.230 V | 0.158 V | 0.072 V |

At the fast, hot, 1.08 V crossing M2 comes within 72 mV of its VDSAT on the envelope
peaks, and the held IIP3 there is 1.23 dB below its value at ff_hot. At ss_hot the least
margin is that of M1, 138 mV.

## 6. Tone spacing

With TRIM_SPACING_HZ the upper tone moves to 2.44 GHz plus the spacing, and the window is
one period of the spacing (25, 100 and 250 ns, so both tones and both IM3 products fall on
its grid). The window starts after 500 ns of bias settling, in whole windows. The runs at
tt (`make spacing CODE=17`, runs/spacing_40mhz.log, spacing_10mhz.log, spacing_4mhz.log)
are given below and plotted in doc/img/iip3_spacing.png.

| Spacing | Window | IIP3, code 0 | IIP3, code 17 | Boost |
|---|---|---|---|---|
| 40 MHz | 25 ns | +1.07 dBm | +8.27 dBm | 7.20 dB |
| 10 MHz | 100 ns | +1.03 dBm | +8.07 dBm | 7.04 dB |
| 4 MHz | 250 ns | +1.03 dBm | +8.11 dBm | 7.08 dB |

The 40 MHz run differs from the trim bench's own run (runs/trim_tt.log), whose window starts
at 20 ns, by 0.06 dB at code 17 and 0.01 dB at code 0. Across the three spacings the IIP3
at code 17 spans 0.20 dB and the boost 0.16 dB.

## 7. Extracted core

The production search was also run on the extracted core at the 27 C, 1.2 V point of each
process (runs/trim_tt_extracted.log, trim_ss_27c_extracted.log,
trim_ff_27c_extracted.log). The ss and ff records end with signoff's note that they ran on
the configured netlists rather than the schematic. The tt record holds the summary line and
the bench's output only. Each search took 16 runs. The results are given below.

| Process | Record | Best code | IIP3, best code | IIP3, code 0 | Boost |
|---|---|---|---|---|---|
| tt | trim_tt_extracted | 16 | +15.01 dBm | +1.93 dBm | 13.07 dB |
| ss | trim_ss_27c_extracted | 3 | +11.63 dBm | +2.25 dBm | 9.38 dB |
| ff | trim_ff_27c_extracted | 9 | +8.91 dBm | +1.47 dBm | 7.44 dB |

On the extracted core each process gives more IIP3 and more boost than on the schematic,
and the ff boost meets the 6 dB of row iip3_boost. The tt curve peaks sharply at code 16,
with codes 15 and 17 at +14.48 and +14.55 dBm. At ss the null wins. Codes 2 and 3 give
+11.62 and +11.63 dBm, while code 31 gives only +7.34 dBm, so the ss best code moves from
31 on the schematic to 3 on the extracted core. Code 3 lies below the aim of 4 to 27, as
code 31 lies above it.

## 8. Aims

The aims checked here are a held IIP3 of -3 dBm or more at every point and a best code
between 4 and 27 (abb_linear_lna design review, section 3, DR3).

The held IIP3 aim is met everywhere it was run, which is on the schematic only. At the
locked corners the least held IIP3 of the nominal part is +4.07 dBm, at ff_hot. At the fast,
hot, 1.08 V crossing it is +2.84 dBm. The least of any mismatch sample is +2.98 dBm, at
ff_hot.

The best-code aim is missed in the records given below.

| Record | Process | Part | Best code |
|---|---|---|---|
| trim_ss_27c, sweep_ss_27c | ss | nominal, schematic | 31 |
| mc_trim_ss | ss | sample 1 | 31 |
| mc_trim_ss | ss | sample 2 | 31 |
| mc_trim_ss | ss | sample 3 | 30 |
| mc_trim_tt | tt | sample 2 | 28 |
| trim_ss_27c_extracted | ss | nominal, extracted | 3 |

Row iip3_boost (at least 6 dB) is missed at ff on the schematic, with 5.06 dB. The three ff
samples give 4.81, 4.57 and 5.44 dB, also below 6 dB. On the extracted core the ff boost is
7.44 dB.
