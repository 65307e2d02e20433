============================
abb_linear_lna design notes
============================

Each note below is a design failure met while sizing the circuit, with its cause and its
fix. Figures before a fix come from runs/exploration.md, section by section as each note
says. Figures after a fix come from ``signoff run signoff/lna.toml`` (its table is in
runs/signoff_lna_schematic.md) or from the make targets named.

1. First cut gave a 2 dB boost
==============================

The first cut followed the plan's sizing: M1 at L = 0.13 um near 100 uA/um, a cascode M2
of 64 um and X at about 0.3 V. The two-tone search found at most 2 to 3 dB of boost over
code 0. With the cascode replaced by an ideal one (X held, drain current copied to D) the
same M1 and M3 gave 13 dB, so the residue came from X. M1 worked with 0.3 V across it,
close to its saturation edge, and the X swing through a narrow M2 mixed with the gate
signal in M1's drain-voltage terms. The fix was M1 at L = 0.2 um, which has weaker
drain-voltage terms, and a 768 um cascode M2, so that X barely moves, with X raised to
about 0.5 V (runs/exploration.md, sections 1 and 2).

2. Cascode gate impedance at the tone spacing
=============================================

With the replica bias and 2 pF on VCAS the boost fell from 6.6 dB (ideal VCAS) to 3 dB. A
1 nF ideal capacitor on VCAS gave the 6.6 dB back, and 48 pF gave 6.2 dB
(runs/exploration.md, section 3), so the cause is
the VCAS impedance at the 40 MHz tone spacing. The second-order current at the beat moves X,
couples through the large Cgs of M2 into VCAS, and mixes back into IM3. VCAS now has
48 pF of cap_cmim. Note that the boost shrinks for tones closer than 40 MHz, where 48 pF is
no longer a short.

3. Too much gain for the cascode headroom
=========================================

The first matched circuit had 15 dB of gain, and the drain swing of M2 limited the trimmed
IIP3. The shunt capacitor of the output tap went from 0.6 to 0.26 pF, which lowers the
resistance seen at D (runs/exploration.md, section 3). S21 is 13.3 dB at tt after the
change, from the ac bench.

4. mu at the edge of 1 at 0.1 GHz
=================================

The ac bench read mu = 1.0002 at 0.1 GHz (runs/exploration.md, section 4), where C1
isolates the output and the output port
is almost lossless. That meets the limit only by rounding. A 1 kohm rsil from RFOUT to VSS
gives the output some loss at low frequency and RFOUT a DC path. mu is now 1.033 or more
at every corner, and the resistor costs about 0.3 dB of gain.

5. Mirror ratio of the M1 bias
==============================

MB at 0.5 um gave 4.7 mA in M1 instead of the 6 mA of a 1:120 width ratio
(runs/exploration.md, section 4), because the threshold of a 0.5 um wide device differs
from that of the 2 um fingers of M1. MB is 0.4 um wide, which gives 5.96 mA at tt in the
trim bench's operating point.

6. M3 bias point against the plan
=================================

The plan put M3 at an inversion coefficient of 0.1 or less with 0.8 mA, which needs about
2 mm of width at L = 0.13 um and 1.9 pF of gate capacitance behind Cc. The transistor runs
put the IM3 null at 0.2 to 0.3 mA in a 96 um M3 (runs/exploration.md, section 2; the trim
bench's operating point at code 11 reads 0.20 mA and a gm/ID of 19.9 /V, an inversion
coefficient near 0.5), with
a 1 pF Cc. The DAC was sized from that run: a 2.4 uA step put the null at code 17 at tt,
with twice the null current at code 31.

7. Lower IM3 side short of 8 dB
===============================

The sweep at tt gained 7.45 dB on the lower IM3 side (2 f1 - f2) and 8.13 dB on the upper
one (runs/exploration.md, section 4), so the sides were unequal, which points at a node
that moves at the tone spacing. A 5 pF cap_cmim on VB3, the gate bias of M3 behind R3,
raised both sides above 8.9 dB, and a narrower MC1 (3 um) lifted X by 20 mV for 0.3 dB
more (section 5). ``make sweep`` now puts the best code at 11, with 9.46 and 10.18 dB on
the two sides (runs/sweep_tt.csv).

8. Trim search chasing numerical noise
======================================

Once the null deepened, the IM3 at the best code lay near -70 dBc, and at reltol = 1e-4
the same code read 10.1 dBm at the normal step and 9.2 dBm at half of it, so the half-step
check of the trim bench stopped the run (runs/exploration.md, section 6). The trim decks
now run at reltol = 1e-5, where the step change moves the figure by 0.01 dB in
``signoff run``, at about 1.4 times the CPU time.

9. No room for M1 under VCAS at 1.08 V
======================================

The first circuit left M1 0.041 V over its saturation voltage at ss_hot, and the fix that
the review proposed, a higher X taken from M2's room, could not work there. VCAS cannot
rise above VDD, and with M2's gate at VDD the source of a 768 um M2 still sits only at
1.08 V less 0.55 V, so M1 would keep about 0.12 V. Both devices had to change
(runs/exploration.md, section 7). M2 went to 1536 um, which lowers its VGS by 48 mV, and
M1 went to L = 0.15 um, which cuts its VDSAT by 40 mV at ss_hot.

A wider M1 was tried first. At 72 um and L = 0.2 um the margin was met, but M1 at
83 uA/um has too little g3 of its own, and the boost at tt fell to 4.7 dB with the best
code at 4. L = 0.15 um keeps M1 at 125 uA/um with its strong negative g3.

MC1 is now a 1 um device near M1's density, so X follows M1's VDSAT over temperature, and
MP1 and MP2 are 24 um, so that VCAS can ride 30 to 40 mV under VDD when the replica asks
for more than the supply gives. The margin bench reads at least 0.18 V for M1 and 0.37 V
for M2 at every corner.

10. Output tank and input match after the cascode doubled
=========================================================

The 1536 um M2 doubles the drain capacitance on D, and with Ld at 4.05 nH the gain peak
fell below the band (S21 10.97 dB at 2.48 GHz, falling across the band). Ld is now
2.6 nH and Lg 10.9 nH, which then put S21 at 13.8 dB and S11 at -20.2 dB at tt (ac bench
on the schematic with its estimated wire loads). Design note 14 moved Ld again.

11. Best code near the bottom of the range
==========================================

With M1 at L = 0.15 um the IM3 null at tt moved to code 4, too near code 2 for the slow
and fast corners and mismatch to stay inside the range. MD went from 48 um to a 1:2
ratio of M3, so each code gives half the M3 current. The best code at tt was then 10 on
the schematic with its estimated wire loads (trim bench, +10.58 dBm, 9.18 dB over code 0),
and it is 16 on the extracted core (+15.01 dBm, 13.07 dB over code 0,
runs/signoff_lna_extracted.md). The slow corner's code still sits at an end of the range,
which the design review keeps open under DR3.

12. Reference pin too high for a PMOS source at 1.08 V
======================================================

IREF was MB's diode, at 0.93 V at ss_hot, which leaves 0.15 V for the source that feeds
it. A kit PMOS mirror lost 10 to 11% of its current there (runs/exploration.md,
section 8). IREF now lands on a long, low-density diode (MR) near 0.4 to 0.46 V, and a
copy of it feeds MB through a PMOS mirror. That mirror has the same 0.15 V problem inside
the core, so MP3 and MP4 are 80 um at L = 2 um, deep in weak inversion. The EN switch of
the copy sits in its drain, because in the source its 15 mV cost a tenth of the current.

13. Code 0 left M3's gate floating
==================================

With every bit low, VB3 was held only by the switches' leakage, and the trim deck's
operating point at ss_cold, code 0, did not converge. Five series NMOS devices, gated by
the inverted bits, now pull VB3 to VSS while every bit is low. The stack is off at every
other code.

14. Drawn cascode made M1's stage unstable
==========================================

The extracted core carries 180 fF from D to X, most of it between the side-by-side source
and drain strips of M2's 192 fingers. With it, the drain of the M1 stage showed a
reflection above 1 from 6 GHz up, and the stage's mu fell to 0.984 at 7.5 GHz (ac bench
on the extracted core). X, loaded by M2's large gate capacitance, and D, coupled to it,
form a capacitive divider around the common-gate M2, the feedback of a Colpitts
oscillator. The same coupling added to the schematic gave mu 0.975, and a 1024 um M2 with
its own smaller coupling gave 0.972, so the ratio of the two capacitances and not the
width sets it. A 100 ohm rsil in series with 0.15 pF of cap_cmim from D to VSS now damps
D above the band. It costs about 0.6 dB of S21, and Ld went from 2.6 to 2.2 nH to
re-centre the tank. The stage's mu is at least 1.015 at every corner on the extracted
core.

15. Trim bench on the extracted core ran past its time-out
==========================================================

Magic writes each finger of a drawn device as its own instance, 441 in the core, and one
trim code then took 3 min 23 s of transient at tt (``signoff sim signoff/lna.toml trim
--corner tt`` with TRIM_CODE=16, timed). The search's 16 codes and its
half-step check took 29 minutes on one machine and ran past the bench's 30 minutes on
a slower one, so the sign-off there measured no trimmed IIP3. The trim bench now folds
identical parallel fingers (same nets, sizes and diffusion areas, drain and source taken
either way round) into one instance with m before it simulates: 62 instances, 32 s a
code by the same timed run, and the whole search in 2 min 40 s on eight cores (the same
command without TRIM_CODE). The folded netlist gave the same IIP3 at each of the 15
searched codes at tt to the printed 0.001 dB (runs/trim_tt_folded.log beside
runs/trim_tt_extracted.log).

The first version wrote the folded file from whichever worker came to it first; a second
clean-clone CI run failed when another worker read it part-written. It is now written once,
before the workers start.

16. A gate-voltage model missed the IM3 null
============================================

The first transconductance cell followed each device's DC current in its gate voltage
alone, with linear gate capacitances. Its IIP3 peaked at code 2 and stayed near +4 dBm
from code 5 to 31, where the extracted transistors rise to +15 dBm at code 16
(runs/model_exploration.md). Three effects were missing. X swings by about half of the
gate voltage at 2.44 GHz, which adds a quarter to M1's IM3 current through its drain
dependence. S moves with the degeneration, so the body effect counts. And M3's gate
charge, whose capacitance rises steeply as M3 leaves weak inversion, decides where the
null sits: a cubic fit of it gave a quarter too little IM3 gate current. The cell now
expands each current in the gate, drain and source-bulk voltages and splits the gate
charge into gate-source, gate-drain and gate-bulk parts of fifth order, each fitted to
sweeps at several X and S levels. It agrees with the transistors within 0.35 dB at code 0
and at the codes either side of the best one (row model_agreement,
runs/trim_tt_model_guided.log).

17. The trim search stepped over a one-code null
================================================

The model's 32-code sweep at tt put its best code at 6, between the search's coarse
points 4 and 8. On the extracted transistors code 6 reads +16.96 dBm against +13.50 and
+14.70 dBm at codes 5 and 7, above the +15.01 dBm that the coarse search had taken at code
16 (runs/trim_tt_codes_5_11.log). The IM3 of M1 and of M3 cancel on two separate ranges
of code at tt, and the one near code 6 is a single code wide. The trim bench now runs the
model first and adds its best code and that code's neighbours to the coarse points, so the
search takes up to 18 runs instead of 16 (runs/trim_tt_model_guided.log: code 6, +16.96
dBm, 15 runs).

18. Icarus runs once in an ngspice process
==========================================

Under d_cosim, Icarus refuses to start again after ``reset`` ("This VVP simulation has
already run and can not be reused"), and every bench runs its operating points before the
transient. The controller therefore sits inside ``.if (cosim == 1)`` in
benches/control_pins.sp. The operating points run with cosim = 0, where the controller's
outputs are held by sources through the same bridges and kit buffers, and the transient
runs with cosim = 1 from reset.

19. Model sweeps slower than the transistor runs they replace
=============================================================

The first model bench needed about 180 s of CPU a corner (57 s of core sweeps at each of
its two points and 2 s for each of its 33 two-tones, timed apart), most of it in
small-signal runs of the core, each of which solves its operating point again. ngspice's plain Newton start from
zero took twice as long as going straight to gmin stepping (``option noopiter``), and the
two-tone at gear with a 2 ps step took 2 s where trap at 4 ps reads within 0.02 dB in
0.8 s (gear at 5 ps put the null 6.5 dB low, runs/model_exploration.md). The 32 codes at
the trim point, with their sweeps, now take 46.7 s of CPU (runs/sweep_tt_extracted.log),
and the hold point adds one code's sweeps and two-tone.

20. The package made the amplifier oscillate
============================================

On a 1 nH supply bond, a 0.3 nH shared ground bond and a 0.15 pF pad with the kit's 2 kV
ESD diodes, every corner missed S21 (7.2 to 8.9 dB) and both stability factors (amplifier
mu -0.71 to -0.61, M1's stage mu -0.13 to -0.05), runs/package_before.md. The 10 pF supply
capacitor resonates with the supply bond near 1.6 GHz with no damping. A 96 pF cap_cmim pair
(two 180 um squares, 0.065 mm2) in series with 2 ohm of rsil moves that resonance to 0.5 GHz
with a Q near 1.5, and Lg less the bond keeps the match. At tt this gave S21 12.1 dB, S11
-16.7 dB, NF 2.4 dB and amplifier mu 1.004, but M1's stage mu stays at 0.81
(runs/package_try1.md). The stage's remaining cause, the shared ground bond under Ls, the
snubber and Ccas, is not yet repaired.

21. M1's stage stays unstable on the package
============================================

With its ports on the board ground, M1's stage reads mu 0.76 to 0.84 near 6 GHz at every
corner after the supply repair of note 20 (runs/package_after.md). The chip ground's
0.3 nH lies in series with every return of the stage, and M2's gate is held by Ccas to that
ground, so the bond becomes a gate inductance of the cascode. Returning Ls through a bond of
its own lifts the stage to 0.975 at tt, and moving the snubber and Ccas to that bond as well
drops it to 0.702. An rsil between VCAS and Ccas damps M2's gate and gives 1.085 at about
16 ohm, but takes 1.1 dB of S21, which the slow, hot corner does not have on the package
(runs/package_stage_attempts.md). None of these is in the design. The row stands on the
pending list until the gain is recovered, for example by retuning Lg and the output tap for
the package, so that the gate resistor can be added.

22. The tank returned through the damping resistor
==================================================

The 2 ohm rsil of note 20 sat in series with the 96 pF, and Ld returned to VDD. The supply
bonds cannot carry the tank's current at 2.44 GHz, so it flowed through the damped
capacitor, and about 2.2 ohm lay in series with Ld. That lowered the tank's parallel
resistance from about 337 to about 205 ohm, and packaged S21 at ss_hot read 10.01 dB
(runs/package_after.md). Ld now returns to the 96 pF with no resistor, and the damping
rsil sits in the feed from the VDD pad, where only supply current flows. At ss_hot,
packaged S21 reads 11.29 dB with the chip ground on one pad and 11.34 dB on two
(runs/package_stage_attempts.md, runs/package_return.md). The first rsil of this kind, 14 um
wide, carried Ld's 6 mA above the rsil model's current density limit (0.1 mA/um), and
ngspice warned on every run. It is now 90 um wide and 32 um long, 2.6 ohm at 27 C and
1.78 to 3.47 ohm over the corners (runs/rsil_corners.md).

23. The gain re-split cost the trimmed IIP3
===========================================

The review proposed a smaller cascode (1024 um) and a larger tank (3.0 nH with a 0.6 pF
tap) to lift S21, because M2's capacitance sets Ld. On the extracted core this gave no
gain at the slow, hot corner once the gate rsil of note 24 was added (ideal S21 11.06 dB
against 11.18 dB), and the transistor trim at tt fell from +16.74 to +0.12 dBm with a boost
of 1.5 dB (runs/resplit_candidates.md). Schematic trims with one change at a time show
two causes. The larger tank lets D swing further, so M2 leaves saturation on the peaks
at -20 dBm per tone (-7.1 dBm against +3.1 dBm). The smaller cascode raises the impedance
at X, so M1's drain moves with the signal and its output conductance adds IM3 that M3
cannot cancel, and the null moves above code 31. The split of the signed-off design is
kept, and the package's gain comes from the repair of note 22.

24. M1's stage still oscillates on the board ground
===================================================

With its ports on the board ground, M1's stage reads mu 0.87 to 0.92 near 6 GHz after the
repair of note 22 and the second ground pad (runs/package_return.md). The ground bonds act
as gate inductance of the common-gate M2. 23 ohm of rsil between VCAS and Ccas lifts the
stage to 1.10 to 1.11 at tt, ss_hot and ff_cold, but costs 1.8 dB of packaged S21 at
ss_hot (9.50 dB) and takes the boost at tt from 14.85 to 3.11 dB on the extracted core,
for the reason given in note 23. 8 ohm leaves ff_cold at 0.97 and S21 at 10.72 dB. Ccas on
a pad and bond of its own makes the amplifier itself unstable (mu 0.82 at ss_hot), and Ls
on a pad of its own reaches 0.92 to 1.00 for 0.7 dB of S21 (runs/package_stage_attempts.md).
The stage with its output on the chip ground, where the on-chip load returns, reads 1.015
or more at every corner. The board-ground row stays on the pending list with its best
figure.

25. A 1:1 trim diode put the second maximum at the top code
===========================================================

With MD half of M3, the best codes at the 27 C points were 3, 6 and 9 (ss, tt, ff), and the
slow corner sat at the bottom of the range. MD 1:1 with M3 doubled the M3 current step and
gave 5, 13 and 19 on transistors, but the IIP3 against code at tt has a broad second
maximum that the 1:2 diode placed at code 16. MD 1:1 moved it to code 32, so the curve
still rose at code 31, and one mismatch sample of the model picked code 31 against the
row's 29. MD is now 80 um, 5:6 of M3 in the same row of units, and the transistor trims
give 4, 11 and 16 (runs/trim_*_extracted.log). The typical null now spans codes 10 to 12
within 1.2 dB, but the slow corner's null at code 4 is still one code wide, because a step
there moves M3's current by a quarter. Resolving it needs a finer step at the bottom of the
range, which the binary DAC does not have.

The finer step came from the DAC's reference device instead. XMref went from 0.5 to
0.33 um wide at L = 0.2 um, which cuts the unit from 2.6 to 1.7 uA at tt. Being narrow,
it cuts the slow corner's unit most (0.65 of its old value against 0.69 at ff), so the
codes spread less than the step shrinks. The transistor trims now give 6, 16 and 23, the
slow null spans codes 6 and 7 within 0.82 dB, the typical one codes 15 to 17 within
1.0 dB, and the ten model samples take 5 to 7 at ss_hot and 20 to 26 at ff_hot
(runs/trim_*_extracted.log, runs/model_samples.log). The typical curve's second maximum
moved past code 31. An offset current was weighed first, but the slow and fast codes are
a factor of four apart in current, so the range from 4 to 27 leaves no room for one.

26. The trim search ran a shared code twice at once
===================================================

The search's first pass joins the coarse points and the model's best code with its
neighbours, and the two lists can share a code (code 4 at ss_hot and code 16 at ff_hot in
the trim records of the core before the DAC reference was narrowed). The shared code ran
twice in the same folder, which cost one transient run more than the ``runs`` figure shows,
and two workers could hold that folder at once, one reading the waveform file while the
other wrote it. benches/trim.py now drops repeated codes before it starts the runs. Each
code still runs once with the same deck, so the printed figures do not change.

27. Two mismatch samples take the top code
==========================================


The model bench with 30 fixed-seed samples at tt takes codes 12 to 22 in 28 samples, but
samples 6 and 26 take code 31, outside the specification's 2 to 29 (runs/mc_model_tt.log).
The IIP3 against code rises again from about code 25 toward a broad second maximum past
the top code, and where a sample's null is shallow the top code wins: sample 6 reads
+15.94 dBm at code 31 against +15.45 dBm at its null, code 14. Row model_code runs three
samples a corner, and none of them does this.

No step size fixes it. The DAC current where the typical curve starts to rise again is
the current that the fast process needs for its null (codes 20 to 26 in the fast samples),
so no step size keeps both the fast nulls inside the range and the typical rise outside
it. The fix is M3's width, which moves the second maximum out and deepens the first null
at every corner (design note 30).

28. A stored code lost at the start of the co-simulation
========================================================

One run of the wake bench at the fs_hot crossing, at code 16, loaded code 0: EN and ready
rose on time, but no code bit did, and the post script stopped for want of a code edge
(``make crossings``, runs/crossings.md). The same deck run again loaded code 16. The trim
bits were constant sources, so their levels reached Icarus only at time 0, while the
co-simulation was starting, and that once went wrong. The benches now hold the trim bits
low until 20 ns and then step them to the code, after Icarus has started and well before
rx_en at 100 ns. The wake figures at tt and code 5 are unchanged to the last digit
(runs/wake_code5.md). The failure was seen once in about 50 co-simulated runs, so the
change is not proven by a rerun count; a run that loads the wrong code still fails its
post script, because the rx and wake posts check the code bits against the held code.

29. The ac benches coupled their copies through the control pins
================================================================

The ac, package and package_stage decks held all their copies of the amplifier in one
netlist, and every copy's EN and code pins hung on the same 1 kohm feeds. Each copy's gate
capacitance on those pins loaded the others, so the copies were not independent at RF, and
every sp and noise run solved all of them with its own operating point. At code 31 the
sparse solver also kept an ordering with 30 times the usual fill-in. Each deck now loads
one copy at a time through ``.if`` on a copy parameter and sets the code with ``alter``.
Held apart, the packaged stage on the board ground reads mu 0.0005 higher (0.9005 at tt)
and the packaged amplifier's band figures move by 0.0004 dB at most, and the ac bench runs
in a fifth of its time (runs/bench_cost.md).

30. The fast samples' nulls were shallow, and M3 grew to twice its width
========================================================================

Widening M3 alone (120 and 144 um, MD kept at 5:6) took the 30 typical samples into codes
9 to 17, because the second maximum moved out with M3's width. The fast samples did not
follow. At the fast corner's 27 C point M3's positive g3 peak only just exceeds M1's
negative g3, so the null is shallow and sits near the top code, and with M3 at 144 um one
of ten samples took code 30. Raising M3's share of the DAC current (MD at 13:18 of M3)
moved every null down by the same factor and brought the second maximum in with it, so a
fast sample took code 31 from the rising tail (runs/m3_width_attempts.md). M3 is now
192 um, twice the first design, so its g3 peak stands well above M1's at the fast corner
too. With MD at 5:6 of it and Cex at 7 um (design note 31) the fast corner's nominal
sample still rose to code 31 without a null, so MD is 2:3 of M3: each code step moves M3
by 1.5 units of the DAC's current. The core grew from 137.5 to 166.3 um in width to hold
the longer array, with M1, M2, MB and the signal drops moved right beside it.

31. The wider M3 detuned the input
==================================

M3's gate hangs on G1 through Cc, so the wider M3 added about 0.1 pF to the capacitance
that Lg resonates. The input resonance moved below the band, S11 at ss_hot rose to
-11.8 dB and S21 at ss_hot fell from 11.18 to 10.45 dB on the ideal bench, below the
packaged row's 11 dB (runs/cex_sweep.md). Cex was reduced from 11 to 7 um square to
restore the total. The smaller Cex also raises gm Ls / C, which the low-power mode needs.
With Cex at 7 um the ac bench reads 11.82 dB at ss_hot and S11 of -13.09 dB at ff_hot (the
worst) on the extracted core (runs/signoff_lna_extracted.md). Cex at 8 um gave 0.36 dB
less gain at ss_hot and 3.8 dB more S11 margin (runs/cex_sweep.md). The larger gate swing
per input power also lowered the absolute maximum input at ff_cold from -9 to -10 dBm,
where M2's VDS reads 1.503 V at -9 dBm against its 1.5 V (runs/stress_ff_cold.md).

32. The low-power mode lowers the density, not the width
========================================================

Two ways to take the receive power to about a third were compared at tt and ss_hot
(runs/lowpower_candidates.md): the same devices at a third of the current, and a third of
M1's fingers at the full density with Cex grown to keep Lg's capacitance. The slice lost
8 to 9 dB of gain, because M1's gm falls with its width while Lg still needs the full
capacitance, and its NF passed 4.5 dB at ss_hot. The density candidate cost about 3 dB.
LP therefore switches off a slice of the IREF copy that feeds M1's mirror (10 of 14
units, so 4 of 14 stay), and the cascode bias, the DAC reference and M3's step follow
VB1. A slice of 3 of 10 units drew 3.03 mW at tt on the extracted core, above the mode's
3.0 mW (runs/lowpower_attempts.md), so the slice keeps 4 of 14 units (0.286). M1 still sits past its own g3 zero at
the mode's density, so M3 still cancels: the transistor trim gains 7.6, 9.7 and 10.2 dB over
code 0 at the slow, typical and fast 27 C points, at codes 11, 9 and 7
(runs/trim_*_extracted.log).

33. Low-power wake-up was set by VCAS, not by M3
================================================

The first wake bench into low-power receive read 3.05 us at ss_hot on the schematic,
twice the mode's limit (runs/lp_wake_vcas.md), while VB3 and G3 settled in 0.71 us. The cascode bias had fallen
to a third with VB1, and its 18 uA took about 2.7 us to charge the 48 pF on VCAS. A slice
twice the size of XMN2 (XMN2l) is switched in by LP, so VCAS slews at nearly the full
mode's current. The wake-up into the mode fell to 1.28 us at ss_hot (runs/lp_wake_vcas.md), for 36 uA more in
the mode, and VCAS now sits about 60 mV higher than a third of the current would set,
which gives M1 more drain voltage and 0.2 dB more gain at tt.

34. The ideal stage's mu above 10 GHz turned negative with the wider M3
=======================================================================

The packaged stage bench also prints mu of M1's stage on ideal 50 ohm ports from 10 to
40 GHz, a figure that no row judges. On the present core it reads -0.98 to -0.99 at every
corner in both modes, where the core with M3 at 96 um read 1.003 (runs/stage_mu_40ghz.md):
the gate port's reflection reaches 1.03 near 40 GHz. The core with M3 at 144 um and the
first shift of the signal path already read -0.95 at tt, and Cex back at 11 um square
gave -0.98 (runs/stage_mu_40ghz.md), so the cause lies in the core (M3's gate-drain capacitance into G1 through
Cc, or the longer wiring of the shifted signal path), not in Cex. Which of the two sets it
was not run apart. The rows that bear on the IP as used hold: the amplifier on the package
reads mu 1.0034 or more to 40 GHz in both modes, and M1's stage on ideal ports 1.0147 or
more to 10 GHz. With Lg in front of G1 the gate never sees a 50 ohm source at 40 GHz.

35. Records that read one code from benches that now run two modes
==================================================================

Once the low-power rows existed, a plain ``signoff sim`` of the trim, model, ac and power
benches ran every mode that a row names, and three record targets misread the result. The
trim records held two ``best_code`` lines, so the Makefile's code look-up would have
passed two codes to the Touchstone and power targets. ``make model-corners`` with
``--samples 0`` ran only the low-power part, and its loop found no full-mode folder and
stopped. The first low-power trim stopped too, because signoff passes the mode as
``SIGNOFF_LP=1.0`` and the bench accepted only ``0`` and ``1``. The look-up now reads the
summary line of the mode it wants, the records that follow one code run the full mode
alone (``--at lp=0``), and lna/model.py reads the mode as a number that must be 0 or 1
(tests/test_model.py).
