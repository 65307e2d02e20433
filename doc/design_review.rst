===============================
abb_linear_lna design review
===============================

1. Method
=========

The plan was read by reviewers who had no part in it, each hunting one kind of failure:
ordinary operation, limits and mode changes, and the budgets. They worked concrete cases
by hand and reported only faults that they could show. A second reading of the plan added
DR13 to DR15. The plan was fixed before the cells were written. The first circuit was then
read the same way, by one reading that covered all three kinds of failure, against its
bench logs and extra runs of its benches, which added DR16 to DR21 before the core was
drawn. The table in section 2 keeps each finding with its fix and the test or run that
covers it, and section 3 gives the state of each in the current design. The signed-off
design was read once more, with S-parameter runs of copies of the ac bench on a package
model, which added DR22 to DR27, and the plan beyond the specification (the package, a
centred trim and a low-power mode) added DR28 to DR31. The first packaged design was read
with runs of copies of the packaged bench (the supply impedance, the stage's loop with each
return moved in turn, and the cascode and tank resized at ss_hot, 1.08 V), which added
DR32 to DR35.

2. Findings
===========

The findings are listed below in the order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR1
     - high
     - IM3 of M2 and the load only 10 dB below that of M1 at code 0 leaves a third of it
       after a perfect trim, so the boost is 5.2 dB.
     - The uncancelled IM3 must lie well below the code-0 IM3. The cascode is wide and M1
       has L = 0.2 um (design notes 1 and 2).
     - Rows iip3_boost and iip3_trimmed (trim bench); the model deck with M1 and M3 made
       linear (runs/model_exploration.md).
   * - DR2
     - high
     - At code 31 M3 near moderate inversion gives far too little g3, so the search ends
       at code 31 with about 1 dB of boost.
     - M3 and the DAC sized from transistor two-tone runs, M1 past its g3 zero.
     - ``make sweep``: all 32 codes at tt, interior maximum and at least 8 dB over code 0
       on both IM3 sides; the best code rerun at half the time step within 0.2 dB.
   * - DR3
     - high
     - A corner or sample that needs 26% more cancellation than tt pins the best code at
       30 or 31.
     - Best code near the middle at tt, with codes up to 29 giving twice its current.
     - Transistor trim search at each process corner at 27 C; row model_code.
   * - DR4
     - high
     - The 27 C code held at -40 C over-cancels, so the held IIP3 falls to its code-0
       value.
     - Measure the held IIP3 on transistors first; add a temperature-dependent DAC share
       only if it falls below -5 dBm.
     - ``make hold``; row model_iip3.
   * - DR5
     - high
     - Two coupled RC bias nodes settle in 2.8 us at ss_hot, over the 2 us limit.
     - Small bias time constants; settling of supply current and G3 measured apart.
     - wake bench at every corner; row wakeup.
   * - DR6
     - medium
     - A power-down operating point that fails falls back silently to a transient one, and
       the wake-up is timed from an undefined start.
     - Power-down pulls VB1, VB3 and VCAS to VSS, cuts the DAC and keeps IREF's path.
     - Every deck prints its EN = 0 and EN = 1 operating points and fails on the transient
       fallback (lna/benchlog.py, tests/test_benchlog.py).
   * - DR7
     - high
     - With M2's gate at VDD, M2 enters triode on the envelope peaks at ff_hot.
     - VCAS from a replica stack, X near 0.5 V.
     - The ac bench prints the VDS margin of M1 and M2 at every corner; the row of
       lna_core.toml waits for the drawn core.
   * - DR8
     - medium
     - cap_cmim +10% detunes the output tank and S21 at 2.480 GHz falls below 10 dB at
       ss_hot.
     - S21 at both band edges printed apart, margin at tt.
     - ac bench, figures s21_2402_db and s21_2480_db; row s21.
   * - DR9
     - high
     - A model cell of M1's gate voltage alone never sees M3, so the model misses the
       transistors by 6 to 7 dB.
     - The cell has two branches, on v(G1,S) and v(G3,S), fitted from separate sweeps.
     - Row model_agreement (trim bench, tt, extracted).
   * - DR10
     - medium
     - .noise under KLU is void, and NF taken as total over source noise with the source
       at 358 K reads 19% low in F - 1.
     - .options sparse in every noise deck; NF = 1 + N_added / (G k T0 Rs).
     - tests/test_noise.py: a matched 6 dB pad reads 6.02 dB at 16.85 C and 6.73 dB at
       85 C through the same NF code.
   * - DR11
     - medium
     - Ideal d_cosim bridges straight into EN and CODE give an optimistic wake-up.
     - The bridges drive the kit's standard-cell buffers.
     - rx and wake with lna_ctrl under d_cosim; the ss_cold record of both wake benches
       (runs/cosim_ss_cold.md).
   * - DR12
     - medium
     - The rows that size M3 and the DAC first run after the core is drawn.
     - Held IIP3 and best code on transistors at every process corner before drawing.
     - Trim search and sweep at the process corners (runs/), before the layout.
   * - DR13
     - high
     - The IM3 budget leaves out the g2 of M3, whose product with the source feedback
       cannot be cancelled, so the boost is about 5 dB.
     - M3 and the DAC were sized from transistor two-tone runs, which hold every term.
     - trim bench (row iip3_boost) and ``make sweep``.
   * - DR14
     - medium
     - A PTAT share in the DAC cannot hold the g3 of M3 at -40 C to 1.5 times its 27 C
       value, so a PTAT fix would not reach -5 dBm.
     - A current steeper than PTAT would be needed (I(-40 C) at most 0.70 of I(27 C)),
       checked at 85 C as well, if the held IIP3 ever needs it.
     - ``make hold``.
   * - DR15
     - high
     - A cell with g1, g2 and g3 alone misses the higher-order IM3 of M3 at 38 mV per tone,
       so its null falls at the wrong code.
     - The cell follows the swept DC current over the full signal swing, with g1 to g3
       and Cgs still given for each code, compared with transistors near the null.
     - Row model_agreement; tests/test_gmfit.py recovers a known law's g1 to g3 within 1%.

   * - DR16
     - low
     - The boost was thought to hold only near the 40 MHz tone spacing, because VCAS is
       held by 48 pF. The runs of the first circuit at 4 and 10 MHz showed that it holds.
     - None needed. The beat reaches VCAS through the gate capacitance of M2, whose
       coupling falls with the beat frequency as fast as the capacitor's impedance rises.
     - ``make spacing`` (40, 10 and 4 MHz, best code and code 0).
   * - DR17
     - medium
     - M1 had 0.041 V of VDS over VDSAT at ss_hot, which the layout's IR drop and the
       envelope would take.
     - X from a replica near M1's density, M2 at 1536 um and M1 at L = 0.15 um, since VCAS
       cannot rise above VDD (design note 9).
     - Row headroom of signoff/lna_core.toml (at least 0.15 V, every corner, extracted);
       margin bench at the crossings; ``make envelope``.
   * - DR18
     - medium
     - IREF was MB's diode at 0.93 V at ss, which leaves its source 0.15 V at 1.08 V. A kit
       PMOS mirror lost 10 to 11% of M1's current there.
     - IREF on a long, low-density diode near 0.4 V; a PMOS copy feeds MB (design
       note 12). Pin voltage and compliance in the README's ports table.
     - iref bench and row iref_mirror (within 2%, every corner).
   * - DR19
     - medium
     - The trimmed IIP3 is read at one input level, where it is partly a third- against
       fifth-order balance.
     - The figure stays at -25 dBm. The datasheet adds the small-signal intercept and the
       IM3 against input power, and the model follows each device's swept current.
     - ``make levels`` and row model_agreement.
   * - DR20
     - medium
     - The stability row measured the whole amplifier only, whose mu comes mostly from the
       1 kohm on RFOUT.
     - The ac bench computes mu for M1's stage alone as well (ports at G1 and D), and
       mu_min is the lesser.
     - Row stability (ac bench, every corner, extracted).
   * - DR21
     - high
     - At code 0 nothing held VB3, so G3 floated on leakage and the trim deck did not
       converge at ss_cold, code 0.
     - A series stack of five NMOS devices on the inverted bits pulls VB3 to VSS while
       every bit is low (design note 13).
     - ``make corners``: the trim deck at codes 0 and 31 at all five corners.

   * - DR22
     - high
     - On bond wires the tank Ld returns through VDD, whose only AC ground in the IP was
       10 pF. With VDD through 1 nH and the chip ground through 0.3 nH, S21 fell below
       10 dB and the amplifier's mu went negative near 1.4 GHz.
     - Damped supply decoupling in lna_stage: 96 pF of cap_cmim in series with 2 ohm of
       rsil beside the 10 pF (design note 20).
     - Packaged ac bench (package), rows package_s21, package_nf, package_s11 and
       package_mu_amplifier at every corner; runs/package_before.md and
       runs/package_after.md.
   * - DR23
     - medium
     - M1's stage falls to mu 1.004 at 40 GHz on the ideal bench and below 1 from 4 to
       11 GHz in the package, because Ls, the snubber and Ccas share the chip ground.
     - Open. Ls on a ground bond of its own and the snubber and Ccas returned with it
       were tried, and a resistor at M2's gate reaches mu = 1 only at a cost in S21 that the slow corner lacks (design note 21).
     - Row package_mu_stage (pending); the packaged bench prints the ideal stage's mu
       from 10 to 40 GHz.
   * - DR24
     - medium
     - The trimmed IIP3 is a null at one code and one input level.
     - The trimmed code's IIP3 is held over input level by a row. The datasheet leads
       with the small-signal intercept. The spacing record is made on the extracted
       core at the trimmed code.
     - Row iip3_levels (trim bench, tt, transistors); ``make spacing CODE=16``
       (runs/spacing_*.log).
   * - DR25
     - medium
     - Slow parts trim at codes 2 and 3, where one step moves M3's current by 33 to 100%.
     - Re-centre the DAC step. MD 1:1 with M3 put the second maximum of the typical
       curve at the top code, so MD is 5:6 of M3, and the DAC's reference device is
       narrowed so that one unit is about 1.7 uA at tt.
     - Trim at each process corner's 27 C point on the extracted core
       (runs/trim_*_extracted.log); the model bench with ten samples at ss_hot and
       ff_hot (``make model-samples``, runs/model_samples.log).
   * - DR26
     - low
     - lna_ctrl released rst_n straight into its flip-flops, so a release near a clock
       edge with rx_en high could leave en set with code 0.
     - A two-stage reset synchroniser (asynchronous assert, synchronous release). The
       flow checks recovery and removal of the synchronised reset.
     - Rows flow_recovery and flow_removal, with the synchroniser bypassed as a planted
       fault of row flow_recovery. The testbench's releases at 400 seeded phases (row
       logic_bench) are a sequencing check only, because in zero-delay Icarus en and
       code share one reset and no release can split them.
   * - DR27
     - low
     - The wake row ran at code 16 while slow parts run at code 2 or 3, and the receive
       power at code 31 at the fast corners was not stated.
     - A wake row at the lowest best code of any process corner and mismatch sample,
       code 5 on the re-centred DAC.
     - Row wakeup_lowest_code (wake bench, every corner); runs/wake_code5.md.
   * - DR28
     - high
     - A low-power mode at a third of the current cannot give 10 dB of S21 at every
       corner, because gm falls about as the current to the power 0.4. Turning off two
       thirds of M1's fingers with Lg's capacitance made up loses about 7 dB more.
     - The mode lowers the density of the same devices. Its rows are the project's own:
       power at most 3.0 mW at tt, S21 at least 8 dB on both benches at every corner,
       NF and S11 as the full mode's, the full mode keeping every row.
     - The density and slice candidates at tt and ss_hot (runs/lowpower_candidates.md);
       rows lp_power, lp_s21, lp_nf, lp_s11, lp_package_s21, lp_package_nf and
       lp_package_s11; the gain and power attempts in runs/lowpower_attempts.md.
   * - DR29
     - medium
     - The 1 nH bond and the 0.3 nH ground add 11% to Lg + Ls and 55% to the
       degeneration.
     - Lg is a parameter of the top (default 10.9 nH), set to 10.9 nH less the bond in
       the packaged bench.
     - Rows package_s21, package_nf and package_s11 at every corner.
   * - DR30
     - medium
     - M1's stage in the package had not been judged with its ports on the board ground.
     - A row on the packaged stage, ports on the board ground.
     - Row package_mu_stage (pending).
   * - DR31
     - medium
     - A mode-change row timed to the supply current alone passes with VB3 never
       moving, and a wake straight into the low-power mode had no row.
     - Wake-up into the mode and each mode change are timed to the supply current within
       1% and VB3 and G3 within 1 mV, at the lowest code in use, within 1.5 us; the
       controller's count after a mode change is set from the slowest.
     - Rows lp_wakeup (wake bench) and lp_mode_change (mode bench, both directions) at
       every corner; the mode-change cases of the logic bench and the planted fault
       mode_code_kept.patch.
   * - DR32
     - high
     - The 2 ohm damping rsil sits in series with the 96 pF, and Ld returns through it,
       because the supply bonds cannot carry the tank's current. About 2.2 ohm in series
       with Ld takes its parallel resistance from about 337 to 205 ohm (packaged S21
       10.01 dB at ss_hot). The rsil reads 1.87 to 3.45 ohm over the corners, not 2.
     - Ld returns to an undamped 96 pF, and the damping rsil sits in the VDD feed, where
       only supply current flows, with its resistance per corner in the comment and the
       datasheet.
     - The packaged bench prints the supply impedance at the VDD pad (peak and frequency,
       value at 2.44 GHz) and the largest impedance at Ld's return in the band; rows
       package_z_supply and package_s21 at every corner.
   * - DR33
     - high
     - M1's stage on the board ground reads mu 0.806 at 6 GHz at tt. The loop is M2's
       gate, Ccas and the shared ground bond, which acts as gate inductance of the
       common-gate M2. Every earlier attempt ran at tt only, and one moved two returns at
       once.
     - Damp M2's gate or shrink M2 once the gain is recovered; try Ccas on a ground pad of
       its own, alone and with the gate rsil; a second row with the output port on the chip
       ground.
     - Rows package_mu_stage and package_mu_stage_chip at every corner; each attempt at tt,
       ss_hot and ff_cold with one change (runs/package_stage_attempts.md).
   * - DR34
     - high
     - M2 at 1536 um puts about 1.5 pF on D, so Ld is 2.2 nH and the gain is set by M2's
       capacitance. On the schematic, M2 768 um with Ld 4.0 nH gave 12.51 against 9.69 dB
       packaged at ss_hot.
     - Re-split the gain between M2, Ld and the tap, keeping M1's margin at ss_hot,
       1.08 V.
     - The split candidates at ss_hot, 1.08 V, with their transistor trims
       (runs/resplit_candidates.md); the ideal and packaged ac rows; row headroom.
   * - DR35
     - medium
     - The seeded reset releases of the testbench cannot fail on the hazard they name,
       because en and code share one reset in zero-delay Icarus. The low-code wake
       record was made before the synchroniser and under the locked row's name.
     - Describe the seeded releases as a sequencing check. The evidence for the
       synchroniser is the flow's recovery and removal slack, and a planted bypass must
       be caught. The low-code wake record is renewed under its own row.
     - Planted fault reset_sync_bypass.patch, caught by row flow_recovery
       (runs/flow_bypass.md); row wakeup_lowest_code at the lowest code in use (code 4 on
       the present core, code 5 on the earlier one, runs/wake_code5.md).

3. State
========

The state of each finding in the current design is given below. Each figure names the
run that made it and says whether it is on the schematic or on the extracted core. The
records on the schematic, and runs/corners_extracted.md, runs/envelope_*.log,
runs/cosim_ss_cold.md, runs/corners.md, runs/iref.md and runs/trim_tt_model_guided.log,
are of earlier designs (M3 at 96 um) and were not run again on the present core; the
sign-off rows of runs/signoff_lna_extracted.md are.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - ID
     - State
   * - DR1
     - Fixed. The boost at tt is 11.94 dB on the extracted core (trim bench, code 10,
       runs/trim_tt_extracted.log). With M1 and M3 made linear in the model, the IIP3
       of M2, the load and the network alone is +8.78 dBm at code 0, 13.7 dB of IM3 below
       the code-0 total (runs/model_exploration.md, section 5).
   * - DR2
     - Met at tt. The search puts the best code at 10 on the extracted core (+13.22 dBm),
       with codes 9 and 11 within 2.19 and 0.40 dB, and reruns it at half the time step
       within 0.05 dB (runs/trim_tt_extracted.log). The broad second maximum that a coarse
       search could take (design note 17) lies past code 31 since M3 was widened (design
       note 30); code 31 reads +6.31 dBm.
   * - DR3
     - Met. The transistor trims give codes 5, 10 and 24 at the 27 C points (section 4),
       and the model bench's ten samples take codes 4 to 7 at ss_hot and 14 to 27 at
       ff_hot, with a held IIP3 of +3.59 dBm or more (runs/model_samples.log). Its 30
       samples at tt take codes 9 to 14 (runs/mc_model_tt.log, design note 30).
   * - DR4
     - Met at tt on the schematic. Code 17 held at -40 and 85 C gives +7.47 and +5.61 dBm,
       against +1.02 and +1.11 dBm at code 0 (runs/hold_tt.log).
   * - DR5
     - Met. The wake-up is 1.25 us at ss_hot, the worst corner, on the extracted core
       (runs/signoff_lna_extracted.md).
   * - DR6
     - Met. In power-down every deck reads 50.0 to 50.3 uA of supply current (idd_off),
       which is IREF.
   * - DR7
     - Met. The least margin of M2 over VDSAT is 0.378 V at the corners on the extracted
       core (runs/corners_extracted.md) and 0.313 V at the fast, 85 C, 1.08 V crossing on
       the schematic (runs/crossings.md). On the envelope it comes within 0.072 V of VDSAT
       at that crossing (runs/envelope_ff_hot_1v08.log).
   * - DR8
     - Met. S21 at 2.480 GHz is 11.82 dB at ss_hot on the extracted core
       (runs/signoff_lna_extracted.md).
   * - DR9
     - Fixed. model/lna_gm.va has a branch on v(G1,S) and one on v(G3,S), each fitted from
       its own gate sweeps. Row model_agreement reads 0.34 dB (code 0 and codes 2 to 5 and
       7 to 10 around the best code 6, runs/trim_tt_model_guided.log).
   * - DR10
     - Met.
   * - DR11
     - Fixed. lna_ctrl runs under d_cosim in the wake and rx benches and drives EN and CODE
       through sg13g2_buf_2 and sg13g2_buf_1 from the kit's netlists. At ss_cold the wake
       bench reads 1.1944 us with the controller and 1.1945 us with the 1 kohm edge of the
       first circuit (both extracted, runs/cosim_ss_cold.md).
   * - DR12
     - Met. The best code and the held IIP3 were run on transistors at every process
       corner before the core was frozen (runs/corners.md), and the model rows now hold at
       every corner and sample on the extracted core (model_code 2 to 14, model_iip3 at
       least +4.7 dBm).
   * - DR13
     - Fixed. The boost measured on the extracted transistors at tt is 15.03 dB at code 6
       (runs/trim_tt_model_guided.log).
   * - DR14
     - Held for the plan; not needed, since the held IIP3 stays at +2.98 dBm or more.
   * - DR15
     - Fixed. Each branch follows its device's swept current over +-0.15 V (M1) and
       +-0.12 V (M3) of gate swing, 1.5 times the -25 dBm two-tone peak, in the gate, drain
       and source-bulk voltages (design note 16).
   * - DR16
     - Holds. At tt on the extracted core, code 10 against code 0 gives +13.40 against
       +1.29 dBm at 40 MHz spacing, +14.38 against +1.35 dBm at 10 MHz and +14.70 against
       +1.37 dBm at 4 MHz (runs/spacing_*.log, doc/img/iip3_spacing.png).
   * - DR17
     - Fixed. Row headroom of signoff/lna_core.toml reads 0.180 V at ss_cold, the least on
       the present extracted core. At the crossings on the schematic M1 keeps 0.182 V (sf_cold)
       and M2 0.313 V (fast, 85 C, 1.08 V). On the envelope the least margin of M1 is
       0.138 V at ss_hot with code 31 and 0.159 V at the fast, 85 C, 1.08 V crossing with
       code 9 (runs/envelope_*.log).
   * - DR18
     - Fixed. IREF sits at 0.35 to 0.46 V, and a kit PMOS mirror changes M1's current by
       -0.32 to +0.80% against an ideal source at every corner (row iref_mirror, extracted;
       runs/iref.md).
   * - DR19
     - Holds, and recorded. ``make levels CODE=10`` (extracted, tt, runs/levels_tt.log,
       doc/img/iip3_levels.png) gives the IIP3 of code 10 as +6.43, +7.70, +13.22 and
       +0.64 dBm at -40, -30, -25 and -20 dBm per tone, against -0.06 to +1.28 dBm at
       code 0. The small-signal intercept gains 5.4 dB (+6.43 against +1.02 dBm); the
       11.9 dB at -25 dBm is partly a third- against fifth-order balance, which the
       datasheet states (section 8). The model follows the swept currents (DR15) and
       agrees with the transistors within 0.64 dB at the compared codes.
   * - DR20
     - Fixed. The least mu is 1.0155 (ff_cold, 10 GHz) on the present extracted core,
       after the snubber on D (design note 14).
   * - DR21
     - Fixed. The trim deck converges at codes 0 and 31 at all five corners
       (runs/codes_corners.log, schematic).

   * - DR22
     - Fixed. With the decoupling of DR32 the packaged bench meets S21, NF, S11, the
       supply impedance and the amplifier's mu at every corner on the extracted core
       (runs/package_return.md).
   * - DR23
     - Open, with DR33. M1's stage on the board ground reads mu 0.847 to 0.904 on the
       present core (0.8468 at ff_cold, runs/signoff_lna_extracted.md), and 0.890 to
       0.952 in the low-power mode; rows package_mu_stage and lp_package_mu_stage stand
       on the pending list.
   * - DR24
     - Row iip3_levels reads +0.61 dBm at -20 dBm per tone, the least of the four levels
       (code 10, tt, extracted, runs/trim_tt_extracted.log). On the extracted core at
       code 10 the IIP3 is +13.40, +14.38 and +14.70 dBm at 40, 10 and 4 MHz spacing
       against +1.29 to +1.37 dBm at code 0 (``make spacing CODE=10``,
       runs/spacing_*.log).
   * - DR25
     - Fixed. M3 is 192 um, MD is 2:3 of it and the DAC unit is about 1.7 uA at tt. The
       transistor trims at the 27 C points give codes 5, 10 and 24 (ss, tt, ff) in the
       full mode and 11, 9 and 7 in the low-power mode. The model's ten samples give codes
       4 to 7 at ss_hot and 14 to 27 at ff_hot, and its 30 samples at tt codes 9 to 14,
       all within 4 to 27 (runs/trim_*_extracted.log, runs/model_samples.log,
       runs/mc_model_tt.log, design notes 25 and 30).
   * - DR26
     - Fixed. Recovery and removal slack are 29.83 and 0.18 ns (runs/flow_lna_ctrl.md).
       With the synchroniser bypassed the flow finds no recovery or removal path, and
       both rows fail for want of a figure (runs/flow_bypass.md). The 400 seeded
       releases, 200 with rx_en high, follow the model's sequence.
   * - DR27
     - Met at code 4, the lowest code in use. The wake-up is 1.25 us at ss_hot, the worst
       corner, and lna_ctrl's ready comes 0.50 us later (runs/signoff_lna_extracted.md).
       The receive power at every corner, at the held code and at code 31, is 6.51 to
       10.03 mW; code 31 passes 10 mW at the fast corners, where the held code draws
       9.97 mW at most (runs/power_corners.log, datasheet section 6).
   * - DR28
     - Met, with the least margin in the gain at ss_hot. The mode draws 2.95 mW at tt at
       its code 9 (row lp_power) and gives S21 of 8.17 dB on the ideal bench and 8.25 dB
       packaged at ss_hot, NF of 3.63 dB and S11 of -10.03 dB at worst
       (runs/signoff_lna_extracted.md). The density candidate was chosen over the slice
       (runs/lowpower_candidates.md, design note 32), and the gain against the power is
       in runs/lowpower_attempts.md.
   * - DR29
     - Fixed for the ideal package model. Lg = 9.9 nH against the 1 nH bond
       (runs/package_return.md).
   * - DR30
     - Open, with DR23. The ideal stage's mu from 10 to 40 GHz, which the packaged bench
       prints and no row judges, reads -0.98 to -0.99 on the present core, against 1.003
       on the core with M3 at 96 um (design note 34).
   * - DR31
     - Met. The wake-up into the low-power mode at code 7 is 1.32 us at ss_hot and the
       slowest mode change 0.48 us (into low-power, ss_hot), both timed to the supply
       current, VB3 and G3 (rows lp_wakeup and lp_mode_change). lna_ctrl drops ready for
       32 cycles (1.0 us) after a mode change. The logic bench changes lp at random points
       of a receive, and mode_code_kept.patch fails it (design note 33).
   * - DR32
     - Fixed. Packaged S21 at ss_hot reads 11.34 dB against 10.01 dB, and the supply
       impedance at the pad peaks at 4.84 to 7.74 ohm near 0.45 to 0.53 GHz, with Ld's return
       at 0.71 ohm or less in the band (runs/package_return.md, design note 22).
   * - DR33
     - Open for the board-ground row, met for the chip-ground row (1.0156 at ff_cold).
       The gate rsil meets the board-ground row (1.10 to 1.11) but takes the trim boost at
       tt from 14.85 to 3.11 dB, so it is not in the design (runs/package_stage_attempts.md,
       design note 24).
   * - DR34
     - Examined and not taken. The re-split gave no gain on the extracted core once its
       stage was damped, and cost the trimmed IIP3 (runs/resplit_candidates.md, design
       note 23). M1 keeps 0.183 V over VDSAT at ss_hot, 1.08 V (row headroom).
   * - DR35
     - Fixed. The testbench and the datasheet call the seeded releases a sequencing
       check. With the synchroniser bypassed the flow finds no recovery or removal path
       and row flow_recovery fails for want of a figure (runs/flow_bypass.md). The wake
       record at the lowest code in use is row wakeup_lowest_code, now at code 4
       (runs/signoff_lna_extracted.md); runs/wake_code5.md holds the earlier core's code 5.

4. Process corners at the trim point
====================================

The trim search was run on transistors at each process corner's production trim point,
27 C and 1.2 V, with the passives at their corners. The results are given below on the
extracted core of the present design, M3 at 192 um with MD at 2:3 of it, in both receive
modes (``make trim-corners-extracted``, runs/trim_tt_extracted.log,
runs/trim_ss_27c_extracted.log, runs/trim_ff_27c_extracted.log), beside the earlier drawn
core with M3 at 96 um and MD at 5:6 (the same logs before this change, in the project's
history).

.. list-table::
   :header-rows: 1

   * - Process
     - Best code, full
     - IIP3 / code 0, full
     - Best code, low-power
     - IIP3 / code 0, low-power
     - Best code, M3 96 um
     - IIP3 / code 0, M3 96 um
   * - ss
     - 5
     - +13.29 / +1.47 dBm
     - 11
     - +5.74 / -1.82 dBm
     - 6
     - +14.08 / +2.22 dBm
   * - tt
     - 10
     - +13.22 / +1.28 dBm
     - 9
     - +9.19 / -0.47 dBm
     - 16
     - +16.76 / +1.89 dBm
   * - ff
     - 24
     - +13.43 / +0.95 dBm
     - 7
     - +10.75 / +0.53 dBm
     - 23
     - +8.85 / +1.45 dBm

The present core's smaller Cex (design note 31) gives the gate more voltage per input
power, so the untrimmed IIP3 is about 0.5 dB lower and the trimmed one at tt 3.5 dB lower,
while the fast corner's trimmed IIP3 rose by 4.6 dB with the deeper null.

5. Mismatch
===========

Three fixed-seed samples of the search and the hold were run at each process corner on the
schematic of an earlier design, with M3 at 96 um and MD at 1:2 of it (``make mc-trim`` and
``make mc-hold``, runs/mc_trim_*.log, runs/mc_hold_*.log). They were not run again on the
present design, whose mismatch samples are the model records of the datasheet, section 7.
The best code and the held IIP3 of each sample are given below, with the nominal part
beside them.

.. list-table::
   :header-rows: 1

   * - Process
     - Best code, nominal and samples 1 to 3
     - Least held IIP3 over the corner's own points
   * - tt
     - 17, 18, 28, 9
     - +4.71 dBm (85 C, sample 2)
   * - ss
     - 31, 31, 31, 30
     - +5.52 dBm (ss_hot, sample 2)
   * - ff
     - 9, 8, 8, 8
     - +2.98 dBm (ff_hot, sample 2)

At tt, sample 2's curve is flat from code 8 to 31 within 0.5 dB, which is why its code
moves to 28. At ff the boost on the schematic is 4.6 to 5.4 dB, below the 6 dB that the
specification asks at tt. On the extracted core the ff boost is 7.44 dB. The 30-sample
runs of the ac and rx benches at tt are in runs/mc_tt.md.
