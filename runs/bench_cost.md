# Bench cost: counts, times and figures before and after the cuts, tt

The rx, ac, package and package_stage benches were made cheaper by count without a change of
circuit, row or corner. Each bench was run by
`signoff sim signoff/lna.toml BENCH --corner tt -j 1` on the extracted core, once in an
exported copy of commit e9724c1 ("Merge branch 'tests16'") and once with the decks as
changed here. The two runs of a bench were started together, each held to one core by
`taskset`, and timed by `/usr/bin/time`, so both saw the same load from the rest of the
machine. Times compare only within a row, because that load changed between rows. The
counts come from the run.sp files of the same runs, run again by ngspice with
`rusage all` after every analysis and reset.

## 1. Summary

The table below gives each cut with the wall and CPU time of the bench at tt.

| Bench | Cut | Wall before | Wall after | CPU before | CPU after |
|---|---|---|---|---|---|
| rx | tone settling 20 ns to 5 ns | 195.8 s | 149.4 s | 195.7 s | 149.3 s |
| ac | one copy in the netlist at a time, codes set by alter, noopiter | 69.9 s | 12.6 s | 69.7 s | 12.4 s |
| package | the same, and the unused op of each code | 60.5 s | 13.2 s | 60.4 s | 13.0 s |
| package_stage | the same, and the unused op of each code | 36.5 s | 9.4 s | 36.3 s | 9.4 s |

CPU is user plus system time of signoff, ngspice and the post script. The model and trim
benches are unchanged (section 7).

The steps of `make check` (pytest, layout/rules.py and `signoff run` on both
configurations) were also run on both trees, with `signoff run -j 2` on the same two cores,
one tree after the other, so the rest of the machine's load differed between them. Both
configurations end as before: lna OPEN on its pending row package_mu_stage alone with all
five faults caught, and lna_core PASS. The times are as follows.

| Part | Before | After |
|---|---|---|
| signoff run signoff/lna.toml, rows | 1907 s | 1734 s |
| signoff run signoff/lna.toml, faults | 814 s | 727 s |
| signoff run signoff/lna.toml, whole | 2721 s | 2462 s |
| All steps | 2762 s | 2512 s |

On two cores the model bench (15 runs, and 15 more under the coupling fault) and the trim
bench set most of the run, so the benches cut here save about a tenth of it.

## 2. rx

The tone starts at 2 us and now gets 5 ns to settle ahead of the same 25 ns record on the
40 MHz grid, so the transient stops at 2.030 us instead of 2.045 us. The operating points
and the controller's run up to the tone are as before. The counts are as follows.

| Count | Before | After |
|---|---|---|
| Transient stop | 2.045 us | 2.030 us |
| Tone simulated | 45 ns | 30 ns |
| Time points, 0 to 2 us | 4055 | 4055 |
| Time points, whole transient (accepted) | 20323 (18106) | 14933 (13356) |
| Record points (12.5 ps) | 2000 | 2000 |
| Analyses (operating points) | 2 op, 1 tran (3) | 2 op, 1 tran (3) |

The settling was measured on a longer record before the cut: the tt run.sp of the rx bench
with `tran 12.5p 2.1u 1.99u 1n`. Fitted over five periods (2.05 ns) from each start, the
output tone's amplitude is as follows.

| Start after the tone | Amplitude | Gain |
|---|---|---|
| 0 ns | 58.735 mV | 10.378 dB |
| 1 ns | 79.933 mV | 13.055 dB |
| 2 ns | 82.076 mV | 13.284 dB |
| 3 ns | 82.217 mV | 13.299 dB |
| 4 ns | 82.225 mV | 13.300 dB |
| 5 ns | 82.229 mV | 13.301 dB |
| 8 ns | 82.234 mV | 13.301 dB |
| 10 ns | 82.235 mV | 13.301 dB |
| 15 ns | 82.238 mV | 13.301 dB |
| 20 ns | 82.238 mV | 13.302 dB |

The tone rises within 3 ns, set by the input match and the output tank. What is left
after 4 ns is a creep of 0.0015 dB over the next 15 ns from the bias nodes, which goes on
past 20 ns. The bench's own 25 ns window, moved along the same record, gives the figures
below.

| Window start | gain_db | power_mw |
|---|---|---|
| 2 us + 2 ns | 13.2998 | 8.2973 |
| 2 us + 3 ns | 13.3011 | 8.2975 |
| 2 us + 5 ns | 13.3013 | 8.2977 |
| 2 us + 10 ns | 13.3015 | 8.2979 |
| 2 us + 20 ns | 13.3016 | 8.2981 |
| 2 us + 40 ns | 13.3017 | 8.2983 |
| 2 us + 75 ns | 13.3017 | 8.2985 |

The rx bench resolves gain to 0.001 dB and power to 0.001 mW. The supply power drifts by
0.0004 mW over 75 ns with the bias, so a finer power figure depends on where the window
sits. A start at 5 ns keeps both within half of that resolution, where 2 ns would not. The
figures at tt are compared below.

| Figure | Before | After |
|---|---|---|
| gain_db | 13.3016 | 13.3013 |
| power_mw | 8.2981 | 8.2977 |
| idd_off, v_iref_off, v_g1_off, v_g3_off | 5.0004261039e-05, 0.40453169745, 1.0796466546e-07, 9.6360952111e-08 | equal |
| idd_on, v_iref_on, v_g1_on, v_g3_on | 6.8717476193e-03, 0.40453171712, 0.86195946442, 0.38542455915 | equal |

## 3. ac

Every sp and noise run solves every copy of the amplifier in the netlist, and first its own
operating point. The deck held the S-parameter copy, M1's stage and the noise copy
together, so the band sweep also solved the stage's two ports, the stage sweep solved the
amplifier's, and the noise run solved all three copies. A `copy` parameter now selects one
copy inside `.if`, and the deck runs every code on the first copy, then resets into the
second and the third. The codes and EN are set with `alter` on their sources, which needs
no reset. The stage's ports are numbered 1 and 2 in its own netlist, so ac_post.py reads
them as the default pair. The counts are as follows.

| Count | Before | After |
|---|---|---|
| Netlist loads (first and resets) | 6 | 3 |
| Equations | 4292 (three copies) | 1438 to 1449 (one copy) |
| Analyses | 13 (4 op, 6 sp, 3 noise) | 16 (4 op, 9 sp, 3 noise) |
| Operating points | 13 | 16 |
| of them by gmin stepping | 12 | 16 |
| Newton iterations, all operating points | 2025 | 1024 |
| Band sp points, code | 41, 4 port solves each | 41, 2 port solves each |
| Wide sp points, code | 81, 4 port solves each | 81 amplifier and 81 stage, 2 port solves each |
| Noise points, code | 41 on three copies | 41 on one copy |
| Matrix fill-in at code 31 | 116499 | 118 |

With three copies at code 31 the sparse solver reordered during the failed Newton start
and kept an ordering with 116499 fill-ins, 30 times the 3865 of code 0, so code 31 alone
took 30 of the 59 s. The frequency points are unchanged, because every one of them feeds a
worst-case figure or the datasheet's curves (benches/ac_plot.py). The figures at tt are
compared below.

| Figure | Before | After |
|---|---|---|
| s21_min_db | 12.9857 | 12.9857 |
| s11_max_db | -21.4003 | -21.4003 |
| nf_max_db | 2.5819 | 2.5819 |
| s21_2402_db | 12.9868 | 12.9868 |
| s21_2480_db | 12.9857 | 12.9857 |
| s22_max_db | -11.9546 | -11.9546 |
| s12_max_db | -36.5973 | -36.5973 |
| mu_amplifier_min | 1.0265 | 1.0265 |
| mu_stage_min | 1.0247 | 1.0247 |
| mu_min | 1.0247 | 1.0247 |
| idd_off | 5.0003602309e-05 | 5.0003601717e-05 |
| v_iref_off | 0.40453169745 | 0.40453169745 |
| v_g1_off | 1.0796466533e-07 | 1.0796466560e-07 |
| v_g3_off | 6.7498658746e-08 | 6.7499113104e-08 |
| idd_on, codes 0, 16, 31 | 6.7429264849e-03, 6.8112595871e-03, 6.8717470586e-03 | 6.7429265278e-03, 6.8112596372e-03, 6.8717470958e-03 |
| v_iref_on, codes 0, 16, 31 | 0.40453171712 | 0.40453171712 |
| v_g1_on, codes 0, 16, 31 | 0.86195946492, 0.86195946458, 0.86195946460 | 0.86195946626, 0.86195946640, 0.86195946600 |
| v_g3_on, codes 0, 16, 31 | 2.6189113111e-06, 0.36089966830, 0.38542455916 | 2.6189113116e-06, 0.36089966858, 0.38542455934 |
| v_x_on, codes 0, 16, 31 | 0.63242070035, 0.63207514675, 0.63178257794 | 0.63242070022, 0.63207514657, 0.63178257780 |

The bench resolves its dB figures to 0.001 dB, mu to 0.001, and its operating-point
figures to ngspice's reltol of 1e-3. The power-down op used to divide the supply current
by three, and now reads one copy. The written S-parameters and noise spectra of every
code agree within 4e-6 of their own values. At ss_cold and ff_cold the figures agree
within 0.0001 dB, and on the schematic at tt they are equal.

## 4. package

The packaged S-parameter, noise and supply copies now load one at a time in the same way,
and the `op` that opened each code, whose values nothing printed, is gone. The counts are as
follows.

| Count | Before | After |
|---|---|---|
| Netlist loads (first and resets) | 4 | 3 |
| Equations | 4341 (three copies) | 1459 to 1463 (one copy) |
| Analyses | 18 (3 op, 6 sp, 3 noise, 6 ac) | 15 (6 sp, 3 noise, 6 ac) |
| Operating points, all by gmin stepping | 18 | 15 |
| Newton iterations, all operating points | 2946 | 950 |
| Frequency points, code | 41 band, 105 wide, 41 noise, 81 supply, 3 tank, each on three copies | the same, each on its own copy |
| Matrix fill-in at code 31 | 40571 | 223 |

The figures at tt are compared below.

| Figure | Before | After |
|---|---|---|
| s21_min_db | 13.1699 | 13.1699 |
| s11_max_db | -18.0083 | -18.0084 |
| nf_max_db | 2.3657 | 2.3658 |
| s21_2402_db | 13.1699 | 13.1699 |
| s21_2480_db | 13.1881 | 13.1881 |
| s22_max_db | -11.5502 | -11.5500 |
| s12_max_db | -35.2222 | -35.2221 |
| mu_amplifier_min | 1.0041 | 1.0041 |
| z_supply_peak_ohm | 5.6871 | 5.6871 |
| z_supply_peak_ghz | 0.4732 | 0.4732 |
| z_supply_2440_ohm | 2.4876 | 2.4876 |
| z_tank_max_ohm | 0.6408 | 0.6408 |

The resolutions are those of the ac bench, and 0.01 ohm and 0.001 GHz for the supply. The
moves of up to 0.0002 dB come from the EN and code feeds, which the three copies shared
through their 1 kohm resistors (section 5). In the 0.1 to 40 GHz sweep the shared feeds
also set S21 and S12 near 40 GHz, 94 to 114 dB down, where the copies now read 0.6 and
13 dB lower, and they moved mu by less than 1e-4. At ss_cold and ff_cold the dB figures
move by at most 0.0004 dB (s11_max_db at ss_cold) and z_supply_2440_ohm by 0.0001 ohm.

## 5. package_stage

The stage with its ports on the board ground, on the chip ground and in the ideal bench
now load one at a time, each with its ports numbered 1 and 2, so package_stage_post.py
reads the default pair. Before, the 0.1 to 10 GHz sweep solved the ideal stage's ports,
which no figure read, and the 10 to 40 GHz sweep solved the two packaged stages', which no
figure read either. The counts are as follows.

| Count | Before | After |
|---|---|---|
| Netlist loads (first and resets) | 4 | 3 |
| Equations | 4288 (three copies) | 1438 to 1446 (one copy) |
| Analyses | 9 (3 op, 6 sp) | 9 sp |
| Operating points, all by gmin stepping | 9 | 9 |
| Newton iterations, all operating points | 1476 | 564 |
| Frequency points, code | 81 from 0.1 to 10 GHz and 25 from 10 to 40 GHz, 6 port solves each | 81, 81 and 25, 2 port solves each |
| Matrix fill-in at code 31 | 41811 | 232 |

The figures at tt are compared below.

| Figure | Before | After |
|---|---|---|
| mu_stage_min | 0.9000 | 0.9005 |
| mu_stage_chip_min | 1.0247 | 1.0247 |
| mu_stage_ideal_min | 1.0032 | 1.0032 |

mu_stage_min moves by 0.0005, within the resolution of 0.001, and by the same amount at
ss_cold (0.8973 to 0.8977) and ff_cold (0.8684 to 0.8689). The old deck with only
`noopiter` added still reads 0.9000, and with its own EN and code feeds for each copy it
reads 0.9005, so the shared feeds account for the whole move.

## 6. Operating points

Every operating point of these decks converged only by gmin stepping, after 100 failed
Newton iterations from zero. The single S-parameter copy at code 31 was tried with the
settings below.

| Setting | Newton iterations | Result |
|---|---|---|
| defaults | 164 | gmin stepping after 100 |
| itl1 = 1000 | 1064 | gmin stepping after 1000 |
| noopiter | 64 | gmin stepping at once, same solution within 1e-9 |
| noopiter, gminsteps = 0 | 82 | source stepping, X 0.19 mV off |
| .nodeset on VB3 = 0.4 V | 63 | direct, VB3 47 uV off (within reltol) |
| .nodeset on the DAC's mirror gate | 31 | direct |
| .nodeset on all 58 nets | 6 | direct |

A nodeset on VB3 alone converges directly at codes 0 and 31 but not at code 16, and VB3
runs from 0 V at code 0 to 0.39 V at code 31 and moves with the corner. The DAC's mirror
gate is the net that stops Newton, but it is xdac_pg in the extracted core and xdac.pg in
the schematic, so no one nodeset line serves both views. The decks therefore set
`.options noopiter`, which goes straight to gmin stepping: 64 iterations an operating point
instead of 164, with the same solution. In the model bench's core sweeps, a nodeset on
the mirror gate made every operating point converge directly, but in 18240 iterations
against 14073 by gmin stepping, and 13908 with the bias nets as well, so lna/model.py
keeps `noopiter`.

## 7. Not cut: model and trim

A transistor run of the trim bench takes 22510 time points (45 ns at its 2 ps maximum step)
and a model run 11263 (45 ns at 4 ps), so only the 20 ns of settling could go. Records
from 0 to 95 ns at tt, with the bench's 25 ns window moved along them, give the IIP3 below.

| Window start | Transistors, code 16, -25 dBm | Transistors, code 16, -40 dBm | Model, sample 1, code 14, -25 dBm |
|---|---|---|---|
| 5 ns | 15.09 dBm | 6.16 dBm | 13.40 dBm |
| 10 ns | 16.21 dBm | 7.39 dBm | 12.90 dBm |
| 15 ns | 16.38 dBm | 7.43 dBm | 12.95 dBm |
| 20 ns | 16.76 dBm | 7.61 dBm | 12.97 dBm |
| 30 ns | 16.40 dBm | 7.27 dBm | 13.13 dBm |
| 50 ns | 16.68 dBm | 7.38 dBm | 13.16 dBm |
| 70 ns | 16.62 dBm | 7.45 dBm | 13.07 dBm |

At 20 ns the records read within 0.04 dB of the figures that the benches printed. Near
the null the IM3 products keep moving with the slow bias nodes (VCAS alone has about
80 ns), and the IIP3 there wanders by 0.4 dB with the window's place. A
start of 10 ns moves the trimmed IIP3 by 0.55 dB, beyond the trim's own step check of
0.2 dB, and the model's best code stands 0.14 dB clear of its neighbour. Both benches keep
their 20 ns.

## 8. Mismatch samples

Each copy still draws its own mismatch in a sample run, as before. idd_on of the ac bench
is now the S-parameter copy's own current and no longer the mean of three copies, so its
spread in `make mc` grows by about the square root of three. The table of benches/mc.py
names it so. The ac, package and package_stage rows carry no samples, so CI is not
affected.
