=======================================================
abb_linear_lna: 2.4 GHz linearised low-noise amplifier
=======================================================

1. Description
==============

abb_linear_lna is a low-noise amplifier hard IP for the 2.402 to 2.480 GHz receive path of
a wireless sensor-hub chip, on IHP SG13G2 with sg13_lv MOS devices, rsil resistors and
cap_cmim capacitors. It works between a 50 ohm source and a 50 ohm load from 1.08 to
1.32 V and -40 to 85 C.

The input device M1 is an inductively degenerated cascode with M2. An auxiliary device M3
shares M1's source and drain and takes the input through a coupling capacitor. M3 is
biased near weak inversion, where its third-order transconductance has the opposite sign
to M1's, so that its IM3 cancels that of M1 and of the source feedback (derivative
superposition). The cancellation is set by a 5-bit code that biases M3 through a binary
current DAC and a matched diode. The code is found once, in production, by a two-tone test
at 27 C, and held over temperature and supply.

The IP has the functions listed below.

- Low-noise gain of 13.5 dB with a noise figure of 2.5 dB at typical (section 6), with S11
  under -13 dB and S22 under -11 dB at every corner.
- Small-signal input third-order intercept of +6.4 dBm at typical once trimmed, against
  +1.0 dBm untrimmed (extrapolated from -40 dBm per tone, runs/levels_tt.log). At the trim
  level of -25 dBm per tone the IM3 null gives +13.2 dBm, 11.9 dB above the untrimmed
  value (runs/trim_tt_extracted.log, section 8).
- Power-down from one pin, with the bias nodes pulled to VSS and a standby current of the
  reference current alone.
- A low-power receive mode (LP = 1) at a little under 3 mW, about a third of the full
  mode's power, for about 4 dB less gain with the same match and NF limits (section 6).
- A control block, lna_ctrl, that loads the stored trim code of the mode in use on every
  receive request and mode change, and asserts ready once the bias has settled.

The low-power mode runs the same devices at lower density. LP switches off 10 of the 14
units of the IREF copy that feeds M1's mirror, so M1, the cascode bias and the DAC's
reference run at 4/14 of the full mode's current, and M3's code step follows. Lg still
resonates the same gate capacitance, so the match holds and the gain is what the mode
spends. A slice of the cascode bias is switched in by LP so that VCAS keeps its full
slew current on a wake-up into the mode (design note 33). The mode has its own M3 code,
found by the same two-tone search.

The block diagram below shows the signal path and the bias paths. Lg, Ls and Ld are lumped
inductors outside the drawn core; the core holds M1, M2, M3, the diode MD, the M1 mirror
MB with its reference, the cascode bias, the power-down switches and the DAC.

.. code-block:: text

                                      VDD
                                       |
                                   Ld (Q 10) -- 100 ohm + 0.15 pF snubber
                                       |
                                  D ---+---- C1 ---+---- RFOUT (50 ohm)
                                       |           |
         VCAS (replica, 48 pF) ---| M2            C2 || 1 kohm
                                       |           |
                                  X ---+------+   VSS
                                       |      |
    RFIN -- Cin -- Lg (Q 10) -- G1 --| M1    M3 |-- G3 -- R3 -- VB3 (5 pF)
                                |  |   |      |     |            |
                                |  +---|------|-----+ Cc         MD diode
                                |     Cex     |                  |
                               RB1     +--- S +             5-bit DAC
                                |           |                    |
      IREF (50 uA) --> MR --> VB1, MB       Ls (Q 10)        CODE4..0, EN, LP
            (4 of 14 units in LP)           |                    ^
                                           VSS                   |
           hub: clk, rst_n, rx_en, lp, trim, trim_lp --> lna_ctrl --> ready

2. Ports
========

The analog IP is the subcircuit ``lna`` (cells/lna.sp). Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - RFIN
     - input
     - RF input from a 50 ohm source, DC-blocked on chip
   * - RFOUT
     - output
     - RF output into a 50 ohm load, DC-blocked by the capacitive tap
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V; VSS leaves the die on two pads (VSS and VSS2), bonded side by side
   * - IREF
     - input
     - reference current of 50 uA, sunk on chip in every state
   * - EN
     - input
     - 1 = receive, 0 = power-down; driven by lna_ctrl through a standard-cell buffer
   * - LP
     - input
     - 1 = low-power receive, 0 = full receive; ignored in power-down; driven by lna_ctrl
       through a standard-cell buffer
   * - CODE4 to CODE0
     - input
     - M3 bias trim, binary, CODE4 the MSB; code 0 turns M3 off

IREF sits at 0.35 V (ff_hot) to 0.46 V (ss_cold). Its source must keep its current down to
VDD less 0.46 V, which is 0.62 V at 1.08 V. A PMOS mirror of the kit (20 um at L = 2 um)
meets this with M1's current within 0.8% of an ideal source at every corner (row
iref_mirror, section 6).

The control block ``lna_ctrl`` (rtl/lna_ctrl.sv) has the ports listed below. rx_en, lp,
trim[4:0] and trim_lp[4:0] are synchronous to clk. The hub launches them from the rising
edge of clk, and lna_ctrl samples them on the next one. rst_n is asynchronous in both
directions.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 32 MHz hub clock
   * - rst_n
     - input
     - asynchronous reset, active low; gives en = 0, lp_mode = 0, code = 0 and ready = 0
       at once, and is released through a two-stage synchroniser
   * - rx_en
     - input
     - receive request from the hub, synchronous to clk
   * - lp
     - input
     - 1 = low-power receive, 0 = full receive, synchronous to clk and ignored in
       power-down. Held from rx_en until ready.
   * - trim[4:0]
     - input
     - the code stored at production trim, for full receive, synchronous to clk
   * - trim_lp[4:0]
     - input
     - the code stored for low-power receive, synchronous to clk
   * - en
     - output
     - to the LNA's EN
   * - lp_mode
     - output
     - to the LNA's LP through a standard-cell buffer, held low while en is low
   * - code[4:0]
     - output
     - to the LNA's CODE4 to CODE0. The code of the mode in use is loaded on every
       receive request and on every change of lp while receiving, on the same edge as
       lp_mode.
   * - ready
     - output
     - the LNA has settled and may be used. It falls on a change of lp while receiving
       and rises again MODE_CYCLES (32) clock cycles later. A change of lp in the first
       24 cycles after en rises brings ready before the wake-up has settled at the slow
       corners, so lp must be held from rx_en until ready.

3. Operating conditions
=======================

The IP is specified over the conditions below. Every result in this datasheet is given at
the five corners that combine them.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives (res, cap)
     - VDD
     - Temperature
   * - tt
     - typical
     - typical
     - 1.20 V
     - 27 C
   * - ss_hot
     - slow
     - wcs
     - 1.08 V
     - 85 C
   * - ss_cold
     - slow
     - wcs
     - 1.08 V
     - -40 C
   * - ff_hot
     - fast
     - bcs
     - 1.32 V
     - 85 C
   * - ff_cold
     - fast
     - bcs
     - 1.32 V
     - -40 C

The lumped inductors Lg (10.9 nH), Ls (0.545 nH) and Ld (2.2 nH) have a Q of 10 at 2.44 GHz.
The band is 2.402 to 2.480 GHz.

In power-down (EN = 0) switches pull VB1, VB3 and VCAS to VSS and cut the DAC and the
reference copy. The supply current is then IREF and leakage, 50.0 to 50.3 uA at every
corner (idd_off of the rx bench in the sign-off run of runs/signoff_lna_extracted.md),
and every
node keeps a DC path. While every code bit is low, a series stack in the
DAC holds VB3 at VSS, so M3 is off at code 0 in both states.

The IP is also judged in a package, on the model listed below (packaged bench,
benches/package.sp). The figures of the package rows in section 6 hold on this model.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Pin
     - Model
   * - RFIN
     - 50 ohm source, 1 nH bond, 0.15 pF of pad to the chip ground and the kit's 2 kV ESD
       diodes (diodevdd_2kv, diodevss_2kv)
   * - VDD
     - ideal supply through 1 nH and 0.1 ohm
   * - VSS, VSS2
     - one chip ground for the IP on two pads, each 0.3 nH and 0.05 ohm to the board
       (0.15 nH together, mutual inductance neglected)
   * - RFOUT
     - 50 ohm load on chip, referred to the chip ground

The supply bonds cannot carry the tank's current at 2.44 GHz, so lna_stage carries its own
decoupling. Ld returns to 96 pF of cap_cmim (two 180 um squares, 0.065 mm2) with no
resistor in series, and the damping rsil (90 by 32 um) sits in the feed from the VDD pad,
where only the supply current flows. It drops about 17 mV of Ld's current. A further 10 pF
sits at the pad. The rsil's resistance at each corner is listed below (runs/rsil_corners.md).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Damping rsil
     - 2.59 ohm
     - 3.47 ohm
     - 2.33 ohm
     - 2.64 ohm
     - 1.78 ohm

With the 1 nH supply bond, the damped network puts the supply resonance near 0.5 GHz.
The supply impedance at the VDD pad then peaks at 4.84 to 7.73 ohm between 0.45 and
0.53 GHz (row package_z_supply, runs/signoff_lna_extracted.md) and read 1.86 to 3.11 ohm at
2.44 GHz on the earlier core, while Ld's return saw at most 0.71 ohm in the band
(packaged bench, runs/package_return.md). The supply source needs no more than
the 1 nH and 0.1 ohm above, and the chip ground no more than 0.15 nH and 0.05 ohm. The
core itself measures 166.3 by 49.3 um (8200 um2, signoff's lna_core.area_um2 in
``signoff run signoff/lna_core.toml``), so the decoupling takes about eight times its area.

Lg is a parameter of the top (``lg``, default 10.9 nH for a pad driven straight from
50 ohm). For a bond of L_bond in series with RFIN, set Lg = 10.9 nH - L_bond (9.9 nH for
1 nH). The pad's 0.15 pF and the ESD diodes are absorbed without a change, and Ls stays
at 0.545 nH on the package model.

The packaged bench sweeps the amplifier's mu to 40 GHz. Above about 10 GHz the lumped Lg,
Ls and Ld have no self-resonance, so these figures judge the core and its wiring, not
the coils.

The packaged NF counts the RF bond as lossless. With 1.5 ohm in series with the bond the
worst NF in the band at tt rose by 0.10 dB, to 2.47 dB, and the least S21 fell by
0.14 dB on the earlier core (runs/package_rf_bond.md); this was not run again.

Absolute maximum ratings
------------------------

The tank lets the drain of M2 swing above VDD, so a strong input at RFIN stresses the
cascode first. The rating is the highest input power at which each of M1, M2 and M3 keeps
its drain-source voltage within 1.5 V and its gate-source and drain-gate voltages within
1.6 V, in either direction. These are the tightest limits that the kit states for the
sg13_lv devices, the maximum drain-source voltage and the safe-operating-area gate voltage
of its PSP models. Both lie under the 1.65 V gate condition and the 2.0 V drain-source
breakdown of the SG13G2 Process Specification (Rev. 1.2, section 2.1). The stress bench
(benches/stress.sp, ``make stress``) drives one tone at 2.44 GHz from a 50 ohm source into
the extracted core with EN high and an ideal supply, and reads each device over 50 periods
after 500 periods (205 ns) of settling, in the full mode.

On the present core the bench ran at ff_cold alone, at code 24 (runs/trim_ff_27c_extracted.log),
at -10, -9 and -8 dBm (runs/stress_ff_cold.md, section Present core). M2's VDS reads
1.447 V at -10 dBm and 1.503 V at -9 dBm, so the input power at RFIN must not exceed
-10 dBm, available from 50 ohm. At the rating the drain of M2 reaches 2.29 V against VSS,
far below the 12 V breakdown of its junction.

The earlier core (M3 at 96 um, Cex at 11 um square) was run at three corners, with the
results below. Its ff_cold rating was 1 dB higher; the tt and ss_hot rows were not run on
the present core, whose smaller Cex gives more swing per input power, so they are an
upper bound only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held code
     - Highest input within the limits
     - Largest voltage there
     - Next level
     - Record
   * - ff_cold
     - 23
     - -9 dBm
     - M2's VDS, 1.494 V
     - -8 dBm, M2's VDS 1.549 V
     - runs/stress_ff_cold.md
   * - tt
     - 16
     - -5 dBm
     - M2's VDS, 1.452 V
     - -3 dBm, M2's VDS 1.554 V
     - runs/stress_tt.md
   * - ss_hot
     - 6
     - -3 dBm
     - M1's VGS, 1.577 V
     - 0 dBm, M1's VGS 1.897 V
     - runs/stress_ss_hot.md

On the earlier core every device of ff_hot and ss_cold stayed within the limits at
-8 dBm (runs/stress_ff_cold.md, section 4). The power-down state and the low-power mode
were not run.

4. Control and wake-up
======================

A low rst_n clears en, lp_mode, code and ready at once. Its rising edge may come at any
point of the clock cycle. A two-stage synchroniser takes lna_ctrl out of reset on the
second rising clock edge after rst_n rises, or on the third when the release falls too
close to the first, so the release can never leave en set without the stored code. After
that, lna_ctrl samples rx_en and lp on each rising clock edge. On the edge where it first
sees rx_en high, it loads the code of the mode that lp asks for (trim, or trim_lp with lp
high) into code, sets lp_mode to lp and sets en, and it asserts ready exactly 56 clock
cycles after en rises. While rx_en stays high it holds code whatever trim and trim_lp do,
except on a change of lp: on that edge it loads the new mode's code and lp_mode together,
drops ready, and raises it again 32 cycles (1.0 us) later. The 32 cycles cover a change
from a settled LNA. A change in the first 24 cycles after en rises brings ready before the
wake-up has settled at the slow corners, so the hub must hold lp from rx_en until ready.
On the first edge with rx_en low it clears en, lp_mode and ready and keeps code.

The settling times of the LNA are listed below, with the controller in the loop (wake and
mode benches, lna_ctrl in Icarus under d_cosim driving EN, LP and CODE through the kit's
sg13g2_buf_2 and sg13g2_buf_1, extracted core; runs/signoff_lna_extracted.md). Each is
timed from the pin's edge (EN for a wake-up, LP for a mode change) to the supply current
within 1% and M3's gate within 1 mV of their final values, and VB3 within 1 mV too. The
full mode's wake-up runs at code 16, the low-power wake-up at code 7, the lowest code that
the mode's trim takes, and the mode changes between code 4 (full) and code 7 (low-power).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, full, code 16
     - Wake-up, low-power, code 7
     - Full to low-power
     - Low-power to full
   * - tt
     - 1.01 us
     - 1.10 us
     - 0.37 us
     - 0.24 us
   * - ss_hot
     - 1.25 us
     - 1.32 us
     - 0.48 us
     - 0.30 us
   * - ss_cold
     - 1.18 us
     - 1.30 us
     - 0.39 us
     - 0.24 us
   * - ff_hot
     - 0.97 us
     - 1.03 us
     - 0.35 us
     - 0.22 us
   * - ff_cold
     - 0.85 us
     - 0.93 us
     - 0.27 us
     - 0.17 us

The full mode's wake-up at code 4, the lowest best code that any process corner's trim or
mismatch sample takes (runs/model_samples.log), is 0.85 to 1.25 us, slowest at
ss_hot (row wakeup_lowest_code). The ready count of 56 cycles (1.75 us at 32 MHz) covers
the slowest wake-up, 1.32 us into the low-power mode at ss_hot, with 0.43 us of margin,
and the count of 32 cycles after a mode change (1.0 us) covers the slowest change from a
settled LNA, 0.48 us into the low-power mode at ss_hot, with 0.52 us. The wake-up into
the low-power mode was set by VCAS, which the cascode slice of the mode charges at nearly
the full mode's current (design note 33). In
the wake bench EN reaches the LNA pin 9.7 to 9.8 ns after rx_en, at the next clock edge
plus the flip-flop's and buffer's delays, and ready follows 1.76 us after rx_en.

lna_ctrl synthesises to 68 cells, 17 of them flip-flops. Through the kit's stock OpenROAD
flow it routes with no DRC or antenna violation at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5% derate. The worst slacks are listed below (flow
bench, runs/flow_lna_ctrl.md). The recovery and removal checks time the synchronised reset
at the registers that it clears.

.. list-table::
   :header-rows: 1

   * - Check
     - Worst slack
   * - Setup
     - 19.62 ns
   * - Hold
     - 0.119 ns
   * - Recovery
     - 29.75 ns
   * - Removal
     - 0.209 ns

The recovery and removal slacks are the evidence for the synchroniser. With the
synchroniser bypassed, rst_n (a false path) clears the registers directly and the flow
finds no recovery or removal path at all, so the flow bench prints no figure for rows
flow_recovery and flow_removal and both fail (runs/flow_bypass.md). The testbench's 400
seeded reset releases are a sequencing check of the release on the second clock edge and
of what follows it. A release that leaves en set without the stored code cannot occur in
zero-delay Icarus, where en and code share one reset. The testbench also changes lp at
random points of a receive (before ready, at ready and long after it), and a planted
fault that keeps the full mode's code after a change to low-power fails it
(tests/faults/mode_code_kept.patch).

5. Trim procedure
=================

Each receive mode has its own code, trimmed once at 27 C and 1.2 V and held. The steps
are listed below; they are run once with lp low and trim as the code under test, and once
with lp high and trim_lp as the code under test.

1. Enable the LNA through lna_ctrl in the mode under test with the code under test on its
   trim input, raise rx_en and wait for ready.
2. Apply two tones at 2.44 and 2.48 GHz, -25 dBm each available from a 50 ohm source.
3. Measure the output tones and the IM3 products at 2.40 and 2.52 GHz. The IIP3 of each
   side is the input power plus half the difference of output tone and IM3 power, and the
   IIP3 of the code is the lower side.
4. Repeat for every code that the search visits and keep the code with the highest IIP3.
5. Store that code in the hub's non-volatile memory, as trim for the full mode and trim_lp
   for the low-power mode; the hub presents both before every receive request.

The diode MD is 2:3 of M3, so one DAC step moves M3's current by 1.5 times the step's own
current, about 1.7 uA at tt in the full mode. The DAC's reference copies VB1, so in the
low-power mode the step is about 4/14 of that, and the mode's null lies at a code of its
own. At each mode's 27 C, 1.2 V point the IIP3 against code has one null, and IIP3 falls
on either side of it to the ends of the range. A coarse search can still step over the
null, so the production search should measure all 32 codes, or start from the model's
prediction for the part's process and include its neighbours, as the trim bench does. On
the extracted transistors the trim bench's search (a coarse grid, the model's best code
with its neighbours, then the neighbours of the best point; 15 to 17 runs) finds the codes
listed below (runs/trim_ss_27c_extracted.log, runs/trim_tt_extracted.log,
runs/trim_ff_27c_extracted.log).

.. list-table::
   :header-rows: 1

   * - Mode
     - Process
     - Best code
     - IIP3
     - Code below
     - Code above
   * - full
     - slow
     - 5
     - +13.29 dBm
     - +8.95 dBm
     - +10.71 dBm
   * - full
     - typical
     - 10
     - +13.22 dBm
     - +11.02 dBm
     - +12.82 dBm
   * - full
     - fast
     - 24
     - +13.43 dBm
     - +13.21 dBm
     - +13.32 dBm
   * - low-power
     - slow
     - 11
     - +5.74 dBm
     - +5.69 dBm
     - +5.46 dBm
   * - low-power
     - typical
     - 9
     - +9.19 dBm
     - +7.29 dBm
     - +8.53 dBm
   * - low-power
     - fast
     - 7
     - +10.75 dBm
     - +7.87 dBm
     - +9.99 dBm

The trim gains 11.8 to 12.5 dB over code 0 in the full mode and 7.6 to 10.2 dB in the
low-power mode. The model bench, with ten fixed-seed mismatch samples of each, takes codes
4 to 7 for the slow process and 14 to 27 for the fast one in the full mode, and 9 to 14
in 30 samples at tt (runs/model_samples.log, runs/mc_model_tt.log).

The null sets what the tester must hold. At -25 dBm per tone the typical part's IM3 at
code 10 lies 76.4 dB under each output tone, and codes 9 and 11 lie 4.4 and 0.7 dB higher
(``make trim-accuracy CODE=10``, runs/trim_accuracy_tt.log, extracted core, full mode).
The tester's own IM3 at 2.40 and 2.52 GHz adds to the part's with an unknown phase, so it
must stay 20 dB under the part's, which is -96 dBc or less for two tones at -25 dBm. Code
11 lies so close to the null that a tester error can pick it, which costs 0.37 dB of
IIP3. The null also moves with the level, as the IIP3 of the code and its neighbours in
the table below shows. Within 1 dB of -25 dBm at the part's input the best code stays at
10, so the tones must be set within 1 dB.

.. list-table::
   :header-rows: 1

   * - Input per tone
     - -27
     - -26
     - -25
     - -24
     - -23 dBm
   * - IIP3, code 9
     - +8.89
     - +9.86
     - +11.02
     - +11.17
     - +9.10 dBm
   * - IIP3, code 10
     - +9.67
     - +11.06
     - +13.22
     - +13.02
     - +9.22 dBm
   * - IIP3, code 11
     - +9.53
     - +10.88
     - +12.85
     - +12.46
     - +9.11 dBm

6. Results
==========

Every figure in this section is from ``signoff run signoff/lna.toml`` and ``signoff run
signoff/lna_core.toml`` on the extracted core (Magic's extraction of the drawn core, with
its wiring capacitance and diffusion areas, inside cells/lna.sp), kept in
runs/signoff_lna_extracted.md. The transistor rows simulate the extracted transistors; the
model rows run the transconductance model fitted to the extracted core at each corner and
sample.

The rows that the specification sets at every corner are listed below (extracted core;
(1) with lna_ctrl and the kit's buffers in the loop, simulated from the kit's netlists, so
signoff labels these rows as on the schematic; (2) signoff/lna_core.toml, whose row is the
project's own).

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 10 10

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - S21, least in band, codes 0, 16, 31
     - >= 10 dB
     - 13.47
     - 11.82
     - 13.04
     - 13.35
     - 14.35
   * - NF, greatest in band, codes 0, 16, 31
     - <= 4.5 dB
     - 2.53
     - 2.96
     - 2.19
     - 2.86
     - 2.18
   * - S11, greatest in band, codes 0, 16, 31
     - <= -8 dB
     - -15.58
     - -15.43
     - -17.60
     - -13.09
     - -14.53
   * - mu, least from 0.1 to 10 GHz, amplifier and M1's stage
     - > 1
     - 1.0254
     - 1.0224
     - 1.0224
     - 1.0237
     - 1.0155
   * - Transient gain, -25 dBm at 2.44 GHz, code 31 (1)
     - >= 10 dB
     - 13.84
     - 12.22
     - 13.36
     - 13.93
     - 14.84
   * - Wake-up from EN, code 16 (1)
     - <= 2 us
     - 1.01
     - 1.25
     - 1.18
     - 0.97
     - 0.85
   * - M1's current with IREF from a kit PMOS mirror
     - within 2%
     - +0.27
     - -0.17
     - -0.32
     - +0.76
     - +0.82
   * - Least VDS - VDSAT of M1 and M2 (2)
     - >= 0.15 V
     - 0.281
     - 0.181
     - 0.180
     - 0.317
     - 0.363
   * - Held IIP3, model, least of 3 samples
     - >= -7 dBm
     - +13.51
     - +3.79
     - +4.10
     - +5.42
     - +7.37
   * - Best code at the 27 C point, model, samples 1 to 3
     - 2 to 29
     - 12, 9, 12
     - 6, 4, 6
     - 6, 4, 6
     - 25, 18, 26
     - 25, 18, 26

The rows that the specification sets at typical alone, and the rows of the control block,
are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - Trimmed IIP3, code 10, transistors
     - >= -3 dBm (stretch >= 0 dBm)
     - +13.22 dBm
   * - IIP3 at code 0 (M3 off), transistors
     - 
     - +1.28 dBm
   * - Boost over code 0, transistors
     - >= 6 dB
     - 11.94 dB
   * - Model against transistors, code 0 and best code +-1 to 4
     - <= 1.5 dB
     - 0.64 dB
   * - Receive power, code 31
     - <= 10 mW
     - 8.50 mW
   * - NF, greatest in band
     - stretch <= 3.0 dB
     - 2.53 dB
   * - Least IIP3 at code 10 over -40, -30, -25 and -20 dBm per tone, transistors
     - >= -3 dBm (own row)
     - +0.61 dBm at -20 dBm
   * - Failed checks of lna_ctrl's testbench, with 400 seeded reset releases (sequencing)
     - 0
     - 0 of 244,905
   * - Unknown outputs after reset
     - 0
     - 0
   * - Routing DRC and antenna violations
     - 0
     - 0
   * - Worst setup slack, slow and fast, 5% derate
     - >= 0 ns
     - 19.62 ns
   * - Worst hold slack, slow and fast, 5% derate
     - >= 0 ns
     - 0.119 ns
   * - Worst recovery and removal slack of the synchronised reset
     - >= 0 ns (own rows)
     - 29.75 ns, 0.209 ns

The IIP3 at level comes from the trim bench at tt (runs/trim_tt_extracted.log). The
control block's figures are from the logic and flow benches (runs/flow_lna_ctrl.md).

The receive power at each corner is listed below for each mode, at the code that the
corner's process holds and at code 31, from the operating point of the power bench with
IREF drawn from VDD (``make power-corners``, runs/power_corners.log, extracted core). The
transient of the rx bench reads 8.50 mW at code 31 at tt in the full mode (row power),
0.06 mW more, from the tone and the controller's buffers. At the fast corners code 31 of the full mode draws 10.03 mW, above
the 10 mW that the specification sets at typical; the held code stays under it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full, held code
     - Full, power
     - Full, code 31
     - Low-power, held code
     - Low-power, power
     - Low-power, code 31
   * - tt
     - 10
     - 8.32 mW
     - 8.44 mW
     - 9
     - 2.95 mW
     - 3.00 mW
   * - ss_hot
     - 5
     - 6.57 mW
     - 6.67 mW
     - 11
     - 2.46 mW
     - 2.49 mW
   * - ss_cold
     - 5
     - 6.51 mW
     - 6.60 mW
     - 11
     - 2.35 mW
     - 2.38 mW
   * - ff_hot
     - 24
     - 9.97 mW
     - 10.03 mW
     - 7
     - 3.50 mW
     - 3.59 mW
   * - ff_cold
     - 24
     - 9.96 mW
     - 10.02 mW
     - 7
     - 3.43 mW
     - 3.52 mW

The rows of the project's own on the package model of section 3 are listed below
(packaged and packaged stage benches, extracted core, codes 0, 16 and 31,
runs/signoff_lna_extracted.md). M1's stage with its ports on the board ground does not reach
mu = 1 and stands on the pending list (section 9).

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 10 10

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - S21, least in band
     - >= 11 dB
     - 13.62 dB
     - 11.91 dB
     - 13.19 dB
     - 13.52 dB
     - 14.61 dB
   * - NF, greatest in band
     - <= 4.5 dB
     - 2.32 dB
     - 2.76 dB
     - 2.01 dB
     - 2.65 dB
     - 1.98 dB
   * - S11, greatest in band
     - <= -8 dB
     - -13.67 dB
     - -12.71 dB
     - -15.09 dB
     - -11.64 dB
     - -13.84 dB
   * - Supply impedance at the VDD pad, peak to 10 GHz
     - <= 10 ohm
     - 5.68 ohm
     - 4.84 ohm
     - 5.57 ohm
     - 6.11 ohm
     - 7.73 ohm
   * - mu of the amplifier, 0.1 to 40 GHz
     - >= 1.0
     - 1.0042
     - 1.0034
     - 1.0039
     - 1.0044
     - 1.0053
   * - mu of M1's stage, ports on the board ground, 0.1 to 10 GHz
     - >= 1.0
     - 0.8789
     - 0.9040
     - 0.8746
     - 0.8726
     - 0.8468
   * - mu of M1's stage, output port on the chip ground, 0.1 to 10 GHz
     - >= 1.0
     - 1.0255
     - 1.0270
     - 1.0224
     - 1.0237
     - 1.0156

The wake-up at code 4, the lowest best code of any process corner and mismatch sample, is
listed in section 4 (own row, at most 2 us).

The rows of the project's own in the low-power mode (lp = 1) are listed below, on the
ideal bench and on the package model, extracted core, codes 0, 16 and 31 for the
small-signal rows ((1) with lna_ctrl in the loop, as above). M1's stage on the package
with its ports on the board ground does not reach mu = 1 in this mode either (section 9).

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 10 10

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - S21, least in band, codes 0, 16, 31
     - >= 8 dB
     - 9.39
     - 8.17
     - 9.28
     - 9.11
     - 10.10
   * - NF, greatest in band
     - <= 4.5 dB
     - 3.09
     - 3.63
     - 2.68
     - 3.52
     - 2.64
   * - S11, greatest in band
     - <= -8 dB
     - -13.74
     - -13.86
     - -16.04
     - -11.55
     - -13.33
   * - mu of M1's stage, 0.1 to 10 GHz
     - >= 1.0
     - 1.0248
     - 1.0275
     - 1.0231
     - 1.0230
     - 1.0147
   * - Packaged S21, least in band
     - >= 8 dB
     - 9.51
     - 8.25
     - 9.42
     - 9.24
     - 10.31
   * - Packaged NF, greatest in band
     - <= 4.5 dB
     - 2.91
     - 3.46
     - 2.50
     - 3.34
     - 2.45
   * - Packaged S11, greatest in band
     - <= -8 dB
     - -11.65
     - -11.37
     - -13.19
     - -10.03
     - -11.82
   * - Packaged mu of the amplifier, 0.1 to 40 GHz
     - >= 1.0
     - 1.0046
     - 1.0038
     - 1.0045
     - 1.0049
     - 1.0059
   * - Packaged mu of M1's stage, board ground, 0.1 to 10 GHz
     - >= 1.0 (not met)
     - 0.9243
     - 0.9519
     - 0.9166
     - 0.9202
     - 0.8898
   * - Held IIP3, model, the mode's code
     - >= -7 dBm
     - +7.28
     - +2.20
     - +3.35
     - +5.11
     - +1.62
   * - Wake-up into the mode, code 7 (1)
     - <= 1.5 us
     - 1.10
     - 1.32
     - 1.30
     - 1.03
     - 0.93
   * - Mode change, worst of both ways, codes 4 and 7 (1)
     - <= 1.5 us
     - 0.37
     - 0.48
     - 0.39
     - 0.35
     - 0.27

The rows that the low-power mode sets at typical alone are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - Receive power at the mode's trimmed code 9, IREF included
     - <= 3.0 mW
     - 2.945 mW
   * - Trimmed IIP3, code 9, transistors
     - >= -7 dBm
     - +9.19 dBm
   * - IIP3 at code 0 (M3 off), transistors
     - 
     - -0.47 dBm
   * - Trim gain over code 0, transistors
     - 
     - 9.65 dB

The mode costs 4.1 dB of S21 at tt and 3.7 dB at ss_hot against the full mode, and 0.6 dB
of NF at tt. Its gain at ss_hot, 8.17 dB on the ideal bench and 8.25 dB packaged, is the
closest figure to its limit; the attempts that set it against the power at tt are in
runs/lowpower_attempts.md. S22 in the mode is -9.5 dB or lower across the band at every
corner (ac bench).


S22 is -11.3 dB or lower and S12 -32.1 dB or lower across the band at every corner in the
full mode (ac bench). In power-down the supply current is 50.0 to 50.3 uA, which is
IREF. The planted faults are caught: the source inductor a decade too large fails S11, the
coupling capacitor a decade too small moves the model's best code to 31, the logic's ready
raised a count early fails its testbench, and a slip in the DAC's common-centroid plan fails
LVS, and the supply decoupling a decade too small lifts the supply impedance's peak above
10 ohm. The reset synchroniser bypassed leaves the flow with no recovery path and fails row
flow_recovery, and the full mode's code kept after a change to low-power fails the
testbench.

7. The transconductance model
=============================

The model (model/lna_gm.va) replaces M1 and M3 in cells/lna.sp. Each device's current is
expanded in its gate, drain and source-bulk voltages about the bias point of each code, to
the seventh order in the gate voltage, and its gate charge is split into gate-source,
gate-drain and gate-bulk parts, each a fifth-order capacitance. The coefficients, g1, g2,
g3 and Cgs among them, come from DC and small-signal sweeps of the extracted core that the
bench makes at the same corner and sample. M2 stays the extracted transistor, with the
wiring among the remaining nets, and the bias pins become their voltages behind the
resistance that the core shows there.

The model agrees with the extracted transistors at tt as the table below shows (trim bench,
runs/trim_tt_extracted.log, full mode). The row model_agreement takes the largest
difference at code 0 and at the four codes either side of the best one.

.. list-table::
   :header-rows: 1

   * - Code
     - Transistors
     - Model
     - Difference
   * - 0
     - +1.28 dBm
     - +1.21 dBm
     - -0.07 dB
   * - 6
     - +6.82 dBm
     - +6.93 dBm
     - +0.11 dB
   * - 7
     - +7.99 dBm
     - +8.19 dBm
     - +0.20 dB
   * - 8
     - +9.35 dBm
     - +9.69 dBm
     - +0.35 dB
   * - 9
     - +11.02 dBm
     - +11.66 dBm
     - +0.64 dB
   * - 10 (best)
     - +13.22 dBm
     - +14.60 dBm
     - +1.39 dB
   * - 11
     - +12.82 dBm
     - +12.58 dBm
     - -0.24 dB
   * - 12
     - +11.20 dBm
     - +11.01 dBm
     - -0.19 dB
   * - 13
     - +10.13 dBm
     - +9.96 dBm
     - -0.17 dB
   * - 14
     - +9.36 dBm
     - +9.19 dBm
     - -0.16 dB

The largest difference over code 0 and codes 6 to 9 and 11 to 14 is 0.64 dB, against the
specification's 1.5 dB. At the best code itself, where the IM3 null makes the figure most
sensitive, the model reads 1.39 dB high. In the low-power mode the same comparison gives
1.64 dB (runs/trim_tt_extracted.log, section tt_lp_1); no row judges it, and the mode's
code comes from the transistor search.

The model and the transistors were also run side by side at the hot corners, each with
the code that the model picks at the process corner's 27 C point and holds (``make
model-corners``, runs/model_corners.log, runs/held_ss_hot_extracted.log and
runs/held_ff_hot_extracted.log), beside the specification's comparison at tt above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held code
     - Model
     - Transistors
     - Difference
   * - ss_hot
     - 5
     - +4.01 dBm
     - +4.16 dBm
     - -0.15 dB
   * - ff_hot
     - 20
     - +6.15 dBm
     - +6.78 dBm
     - -0.63 dB

At the fast corner's 27 C point the model's code (20) differs from the transistors' (24),
where the curve is flat within 1.2 dB from code 20 to 31 (section 5).

The model bench was run with 30 fixed-seed mismatch samples at tt (``make mc-model``,
runs/mc_model_tt.log). The best codes lie within 9 to 14 and the IIP3 at the trim point
within +9.80 to +14.91 dBm. With ten samples at ss_hot and at ff_hot (``make
model-samples``, runs/model_samples.log) the codes are 4 to 7 and 14 to 27, and the held
IIP3 +3.59 to +4.26 dBm and +3.91 to +6.95 dBm. Every code lies within the
specification's 2 to 29 (design note 30).

The model is fast enough to sweep every code at every corner and sample. In one run at tt
(``make sweep-extracted``, runs/sweep_tt_extracted.log), the model's 32 codes, with the core
sweeps that fit it, took 44 s of CPU and the transistors' 32 codes 912 s, 20.7 times as
long.

8. Records
==========

The records below ran outside CI, once each; every one names its record in runs/ and says
whether it ran on the schematic or the extracted core. The records on the extracted core
named in sections 5 to 7 and in this section's last two paragraphs ran on the present core
(M3 at 192 um, MD at 2:3 of it, Cex at 7 um square, the low-power slice). The schematic
records in the next two paragraphs ran on the earlier design, with M3 at 96 um, MD at 5:6
of it, Cex at 11 um square and no low-power mode, and were not run again.

Mismatch of the small-signal and receive figures was run with 30 fixed-seed samples at tt
on the schematic of the earlier design (runs/mc_tt.md). The mean and sample standard
deviation are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least, greatest
   * - S21, worst of codes 0, 16, 31
     - 12.32 dB
     - 0.20 dB
     - 11.78, 12.75 dB
   * - NF, worst of codes 0, 16, 31
     - 2.557 dB
     - 0.012 dB
     - 2.534, 2.583 dB
   * - S11, worst of codes 0, 16, 31
     - -14.53 dB
     - 0.21 dB
     - -15.01, -13.99 dB
   * - Supply current in receive, code 31
     - 7.03 mA
     - 0.34 mA
     - 6.23, 7.64 mA

The crossings of the corners that the ranges allow were run once on the schematic of the
earlier design: fast at 85 C and 1.08 V, slow at -40 C and 1.32 V, and slow transistors
with fast passives and the reverse at both temperatures (runs/crossings.md). Every row held
at each crossing. The least S21 was 10.65 dB and the highest S11 -10.44 dB, both with slow
transistors and fast passives at 85 C; the least mu was 1.0486 and the least margin of VDS
over VDSAT 0.182 V for M1 and 0.298 V for M2.

The IIP3 held over the tone spacing at tt on the extracted core, at the trimmed code 10
against code 0, is +13.40 against +1.29 dBm at 40 MHz, +14.38 against +1.35 dBm at 10 MHz
and +14.70 against +1.37 dBm at 4 MHz (``make spacing CODE=10``, runs/spacing_40mhz.log,
runs/spacing_10mhz.log, runs/spacing_4mhz.log). The 48 pF on VCAS and the 5 pF on VB3
therefore hold the boost down to 4 MHz spacing.

The two-tone was run from -40 to -10 dBm per tone at the best code and at code 0 on the
extracted transistors at tt (``make levels CODE=10``, runs/levels_tt.log), and one tone from
-40 to 0 dBm at code 10 (runs/compression_tt.log), in the full mode. The IIP3 of each level
is listed below.

.. list-table::
   :header-rows: 1

   * - Input per tone
     - -40
     - -35
     - -30
     - -25
     - -20
     - -15
     - -10 dBm
   * - IIP3, code 10
     - +6.43
     - +6.65
     - +7.70
     - +13.22
     - +0.64
     - -4.44
     - -1.04 dBm
   * - IIP3, code 0
     - +1.02
     - +1.04
     - +1.12
     - +1.28
     - -0.06
     - -4.29
     - -1.43 dBm

Note that the trimmed figure holds at the trim level only. The small-signal intercept,
extrapolated from -40 dBm, is +6.43 dBm at code 10 and +1.02 dBm at code 0, so the trim
gains 5.4 dB at small signal and 11.9 dB at -25 dBm, where the code's third-order residue
and the fifth-order terms cancel as well. At -20 dBm per tone the IIP3 of code 10 falls to
+0.64 dBm, and from -15 dBm both codes approach compression. The input 1 dB compression
point at code 10 is -9.94 dBm, with a small-signal gain of 13.63 dB.

9. Limits not met
=================

Every row of the specification is met on the extracted core. Two rows of the project's own
stand on the pending list, both of M1's stage on the package model with its ports on the
board ground. In the full mode it reads mu 0.847 to 0.904 near 6 GHz (row package_mu_stage), and
in the low-power mode 0.890 to 0.952 (row lp_package_mu_stage, runs/signoff_lna_extracted.md). The
loop is M2's gate, Ccas and the shared ground bond. A resistor at M2's gate met the row on
the earlier design but took the trim boost from 14.85 to 3.11 dB and 1.8 dB of packaged
S21, and a sixth of the ground inductance still read 0.995 at ff_cold
(runs/package_stage_attempts.md, full mode; none of those attempts was rerun on the present
core or in the low-power mode). The same stage with its output on the chip ground, where an
on-chip load returns, reads mu 1.0156 or more (row package_mu_stage_chip), and the whole
amplifier on the package stays at mu 1.0034 or more to 40 GHz in both modes.
In the low-power mode 23 or 8 ohm of rsil at M2's gate meets the row, but the same
resistor stays in the full mode, where 8 ohm leaves the full row at 0.935 and takes the
trim boost from 11.94 to 6.32 dB (runs/package_stage_lp_attempts.md).

The packaged stage bench also prints the mu of M1's stage on ideal ports from 10 to
40 GHz, which no row judges. It reads -0.98 to -0.99 on the present core, where the gate
port's reflection reaches 1.03 near 40 GHz; the amplifier itself, with Lg in front of the
gate, keeps mu over 1 to 40 GHz on the package (design note 34).

10. Curves
==========

The main curves are shown below, each with the run that made it.

.. figure:: img/sparameters.png

   S-parameters from 0.1 to 10 GHz at code 16, tt, extracted core (``make curves``,
   runs/curves_ac.md).

.. figure:: img/nf.png

   Noise figure across the band at code 16, tt, extracted core (``make curves``,
   runs/curves_ac.md).

.. figure:: img/sparameters_lp.png

   S-parameters from 0.1 to 10 GHz in low-power receive at code 16, tt, extracted core
   (``make curves``, runs/curves_ac.md).

.. figure:: img/nf_lp.png

   Noise figure across the band in low-power receive at code 16, tt, extracted core
   (``make curves``, runs/curves_ac.md).

.. figure:: img/iip3_code_extracted.png

   IIP3 against code at tt, extracted transistors and the model, -25 dBm per tone
   (``make sweep-extracted``, runs/sweep_tt_extracted.csv).

.. figure:: img/iip3_levels.png

   Output tone and IM3 against input power per tone at codes 10 and 0, tt, extracted
   transistors, with the small-signal intercepts (``make levels CODE=10``, runs/levels_tt.log).

.. figure:: img/compression.png

   Gain of one tone against input power at code 10, tt, extracted transistors, with the
   input 1 dB compression point
   (``make levels CODE=10``, runs/compression_tt.log).

.. figure:: img/iip3_spacing.png

   IIP3 against tone spacing at code 10 and code 0, tt, extracted transistors
   (``make spacing CODE=10``, runs/spacing_*.log).

.. figure:: img/layout.png

   The drawn core, 166.3 by 49.3 um (layout/lna_core.py).

11. S-parameter files
=====================

Two-port Touchstone 1.1 files of the IP are written by ``make touchstone``, two for each of
the five corners, on the extracted core in the full mode at the code that the trim finds
at the corner's process (section 5). One file places 50 ohm ports at the RFIN and RFOUT pins. The other
places the IP on the package model of section 3, with the source on the board and the
50 ohm load on chip, referred to the chip ground. Each file holds 0.1 to 10 GHz at 40
points a decade and the band in 2 MHz steps, 121 points in all, as ``# GHZ S MA R 50``.
Its comment lines name the command and bench that made it, the corner, the view (extracted
or schematic core), the code and the reference impedance.

The files of the typical corner are kept in doc/touchstone/. Their band figures at code 10,
in the full mode, are listed below (runs/touchstone.md).

.. list-table::
   :header-rows: 1

   * - File
     - Figure
     - 2.402 GHz
     - 2.440 GHz
     - 2.480 GHz
   * - lna_tt_ideal.s2p
     - S21
     - 13.59 dB
     - 13.63 dB
     - 13.58 dB
   * - lna_tt_ideal.s2p
     - S11
     - -16.59 dB
     - -20.43 dB
     - -26.60 dB
   * - lna_tt_package.s2p
     - S21
     - 13.74 dB
     - 13.79 dB
     - 13.74 dB
   * - lna_tt_package.s2p
     - S11
     - -14.46 dB
     - -17.20 dB
     - -21.24 dB

The files of the other corners are written by the same target and are not committed.
