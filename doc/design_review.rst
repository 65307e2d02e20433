===============================
abb_linear_lna design review
===============================

1. Method
=========

The plan was read by reviewers who had no part in it, each hunting one kind of failure:
ordinary operation, limits and mode changes, and the budgets. They worked concrete cases
by hand and reported only faults that they could show. A second reading of the plan added
DR13 to DR15. The plan was fixed before the cells were written. The table in section 2
keeps each finding with its fix and the test or run that covers it, and section 3 gives the
state of each in the current design.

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
     - Rows iip3_boost and iip3_trimmed (trim bench); a run with M1 and M3 made linear
       waits for the transconductance cell.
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
     - Row model_agreement, waiting for the cell.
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
     - rx and wake with lna_ctrl under d_cosim, waiting for the control block.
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
     - Row model_agreement, waiting for the cell; the rule is in signoff/pending.

3. State
========

The state of each finding in the current design is given below. Figures are on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - ID
     - State
   * - DR1
     - Open. At tt the boost is 9.45 dB (trim bench in ``signoff run``). The run with a
       linear M1 and M3 needs the transconductance cell.
   * - DR2
     - Met at tt. ``make sweep`` (runs/sweep_tt.csv) has its maximum at code 11, inside
       the range. The lower IM3 side gains 9.46 dB and the upper 10.18 dB over code 0. The
       trim bench reruns the best code at half the time step, within 0.01 dB.
   * - DR3
     - Open. The best code is 16 at ss, 11 at tt and 7 at ff (section 4); mismatch is not
       run yet.
   * - DR4
     - Met at tt. Code 11 held at -40 and 85 C gives +7.58 and +9.45 dBm, against +0.82 and
       +0.53 dBm at code 0 (runs/hold_tt.log), so no temperature-dependent DAC share is
       needed at tt.
   * - DR5
     - Met. The wake-up is 1.32 us at ss_hot, the worst corner.
   * - DR6
     - Met. In power-down every deck reads 50 uA of supply current (idd_off), which is
       IREF.
   * - DR7
     - Open. The margins are printed by the ac bench; the row comes with the drawn core.
   * - DR8
     - Met. S21 at 2.480 GHz is 11.45 dB at ss_hot.
   * - DR9
     - Not built yet.
   * - DR10
     - Met.
   * - DR11
     - Not built yet.
   * - DR12
     - Open. The process corners were run before any layout (section 4); the held IIP3 at
       the corners' own temperatures is not run yet.
   * - DR13
     - Fixed. The boost measured on transistors at tt is 9.45 dB.
   * - DR14
     - Held for the plan; not needed at tt, where the held IIP3 stays above +7.5 dBm.
   * - DR15
     - Not built yet; the rule is part of the model's pending row.

4. Process corners at the trim point
====================================

The 32-code sweep was run on transistors at the slow and fast process corners at the
production trim point, 27 C and 1.2 V, with the passives at their corners
(runs/sweep_ss_27c.csv, runs/sweep_ff_27c.csv, beside runs/sweep_tt.csv). The results are
given below.

.. list-table::
   :header-rows: 1

   * - Process
     - Best code
     - IIP3, best code
     - IIP3, code 0
     - Boost
   * - ss
     - 16
     - +7.33 dBm
     - +1.52 dBm
     - 5.81 dB
   * - tt
     - 11
     - +10.14 dBm
     - +0.69 dBm
     - 9.45 dB
   * - ff
     - 7
     - +5.16 dBm
     - -0.30 dBm
     - 5.46 dB

The best code stays between 7 and 16, well inside 2 to 29. At ff the IIP3 changes by less
than 0.2 dB from code 5 to 10, so the best code lies on a plateau and the cancellation no
longer sets the figure there. The ac bench points at the likely cause: at tt the VDS
margin of M1 over its saturation voltage is 0.14 V, but only 0.04 V at ss_hot and 0.10 V
at ff_hot, while M2 keeps 0.44 to 0.62 V. DR3 and DR12 stay open until the cascode headroom is shared
better between M1 and M2 and the held IIP3 has been run at each corner's own supply and
temperature. No limit is missed by this at present, since the transistor rows of the trim
are judged at tt alone and the model rows wait for the model.
