# abb_linear_lna

abb_linear_lna is a 2.4 GHz low-noise amplifier hard IP for the receive path of a
wireless sensor-hub chip, on IHP SG13G2 with sg13_lv MOS, rsil resistors and cap_cmim
capacitors. It runs from 1.08 to 1.32 V and -40 to 85 C across 2.402 to 2.480 GHz
between a 50 ohm source and a 50 ohm load.

## 1. Design

The signal path is an inductively degenerated cascode M1-M2 with an inductor load and a
capacitive tap into the load. Its linearity comes from derivative superposition. An
auxiliary transistor M3 shares the source and drain of M1 and takes the input through the
coupling capacitor Cc. M1 is biased past its own g3 zero, so its g3 is negative, and M3
sits below threshold, where its g3 is positive. The M3 bias is a 5-bit code (CODE4 to
CODE0) into a binary current DAC that feeds the diode MD. The code is found in production
by a two-tone search at 27 C and then held.

The block diagram below shows the signal path and the bias paths.

```
                                   VDD (10 pF)
                                    |
                               2.6 ohm rsil
                                    |
                                  VTANK (96 pF)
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
                            RB1     +--- S +             5-bit DAC (CODE, EN)
                             |           |
   IREF (50 uA) --> MR --> VB1, MB diode  Ls (Q 10)
                                         |
                                        VSS
```

A pin LP selects a low-power receive mode at about a third of the power. It switches off
10 of the 14 units of the IREF copy that feeds M1's mirror, so M1, the cascode bias and
the DAC's reference run at 4/14 of their current in the same devices, and a slice of the
cascode bias keeps VCAS's slew current for the wake-up. Lg still resonates the same gate
capacitance, so the match holds and the mode spends gain. The mode has its own M3 code,
found by the same two-tone search, because M3's step follows VB1.

The first sizes came from gm/ID tables that `make gmid` writes from ngspice sweeps
(lna/gmid.py, plot in doc/img/gmid.png). The final sizes came from transistor two-tone
runs and the headroom at 1.08 V (runs/exploration.md, doc/design_notes.rst). M1 is 48 um at
L = 0.15 um and carries about 6 mA. M3 is 192 um, so that its positive g3 peak stands
well over M1's negative g3 at the fast corner too, and MD is 2:3 of it (design note 30).
M2 is 1536 um wide, so that its low VGS leaves X room
under VCAS at 1.08 V. A smaller M2 with a larger Ld gave more gain on the schematic but cost
the trimmed IIP3 (doc/design_notes.rst, note 23). MC1 of the cascode
replica sits near M1's density, so that X follows M1's saturation voltage. IREF lands on a
long, low-density diode (MR), and a PMOS copy of it feeds the M1 mirror MB.

Lg, Ls and Ld are lumped inductors with Q = 10 at 2.44 GHz (cells/inductor_q10.sp)
outside the drawn core. The core (cells/lna_core.sp) holds M1, M2, M3, the diode MD, the
reference, the mirror MB, the cascode bias, the power-down switches and the DAC
(cells/trim_dac.sp). The stage (cells/lna.sp, subcircuit lna_stage) adds Ls, Ld, the
snubber, Cex, the coupling and bias resistors and the decoupling, and the top (lna) adds
the input match and the output tap. Ld returns to 96 pF of cap_cmim with no resistor in
series, and a 2.6 ohm rsil in the feed from the VDD pad damps the supply bond's
resonance, so the tank keeps its Q on bond wires.

The core is drawn by layout/lna_core.py with the kit's PCells (doc/img/layout.png). It
measures 166.3 by 49.3 um. M3 and MD (2:3 of M3) form one common-centroid row of 8 um units
of two 4 um fingers, MB sits beside M1, the pin diode MR and the two slices of its copy
(MN1, MN1f) form one palindromic row of 1 um units with dummies at the ends, and the DAC's
31 unit sources and 25 reference units form one common-centroid array with a ring of
dummies (layout/trim_dac.py). From the drawing on, every row of
signoff/lna.toml runs on the extracted core.

The control block lna_ctrl (rtl/lna_ctrl.sv, SystemVerilog) drives EN, LP and CODE from
the hub's 32 MHz clock. It loads the stored code of the mode in use (trim or trim_lp) into
CODE and raises EN when rx_en rises, and asserts ready 56 cycles (1.75 us) later, over the
slowest extracted wake-up into either mode. A change of lp while receiving reloads the
code on the same edge as LP and drops ready for 32 cycles (1.0 us), over the slowest mode
change (runs/signoff_lna_extracted.md). A change of lp in the first 24 cycles after en
rises brings ready before the wake-up has settled at the slow corners, so lp must be held
from rx_en until ready. Its reset is released through a two-stage synchroniser. It
goes through the kit's stock OpenROAD flow (flow/) and runs in Icarus, on its own in a
self-checking testbench (tb/) and inside the wake and rx benches under ngspice's d_cosim,
where it drives the LNA pins through the kit's standard-cell buffers. The testbench's 400
seeded reset releases are a sequencing check. A release that splits en from code cannot
occur in zero-delay Icarus, where both share one reset. The evidence for the synchroniser
is the flow's recovery and removal slack (rows flow_recovery and flow_removal).

The transconductance model model/lna_gm.va (Verilog-A, compiled by OpenVAF) replaces M1
and M3 in the same network. Each device's current is expanded in its gate, drain and
source-bulk voltages and its gate charge in three parts, fitted to sweeps of the core that
the bench makes at the same corner (lna/model.py, lna/gmfit.py). It runs all 32 codes in
the time that the transistors take for two (runs/sweep_tt_extracted.log), so it picks the
code at every corner and mismatch sample.

doc/datasheet.rst is the IP's datasheet: functions, ports, the trim procedure, the
wake-up time and the results at every corner.

## 2. Ports

The ports of the subcircuit `lna` are listed below.

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input from a 50 ohm source, DC-blocked by Cin |
| RFOUT | output | RF output into a 50 ohm load, DC-blocked by the tap |
| VDD, VSS | supply | 1.08 to 1.32 V; VSS on two pads (VSS, VSS2) bonded side by side |
| IREF | input | reference current of 50 uA, sunk on chip in every state |
| EN | input | 1 = receive, 0 = power-down |
| LP | input | 1 = low-power receive, 0 = full receive, ignored in power-down |
| CODE4 ... CODE0 | input | M3 bias trim, binary, CODE4 is the MSB; code 0 turns M3 off |

IREF sits at 0.35 V (ff_hot) to 0.46 V (ss_cold), so its source must keep its current down
to VDD less 0.46 V, which is 0.62 V at 1.08 V. A kit PMOS mirror of 20 um at L = 2 um feeds
it with M1's current within 0.8% of an ideal source at every corner (iref bench, row
iref_mirror, runs/iref.md).

In power-down, VB1, VB3 and VCAS are pulled to VSS and the DAC reference and the PMOS copy
are cut, so the supply current is IREF plus leakage (50.0 to 50.3 uA, idd_off of the rx
bench). While every code bit is low, a series stack in the DAC holds VB3 at VSS.

The ports of the control block lna_ctrl are listed below. rx_en, lp, trim and trim_lp are
synchronous to clk, and rst_n is asynchronous.

| Port | Direction | Function |
|---|---|---|
| clk | input | 32 MHz hub clock |
| rst_n | input | reset, active low, released through a two-stage synchroniser |
| rx_en | input | receive request |
| lp | input | 1 = low-power receive, 0 = full receive, ignored in power-down |
| trim[4:0] | input | code stored for full receive |
| trim_lp[4:0] | input | code stored for low-power receive |
| en | output | to the LNA's EN |
| lp_mode | output | to the LNA's LP, held low while en is low |
| code[4:0] | output | to CODE4 ... CODE0. The code of the mode in use is loaded on every receive request and every change of lp while receiving. |
| ready | output | the LNA has settled. It rises 56 cycles after a request and MODE_CYCLES (32) cycles after a change of lp while receiving. A change of lp in the first 24 cycles after en rises brings ready before the wake-up has settled at the slow corners, so lp must be held from rx_en until ready. |

## 3. Results

Every row of the specification is met on the extracted core, and every row of
signoff/lna_core.toml too. Two rows of the project's own, M1's stage on the package model
with its ports on the board ground in each receive mode (package_mu_stage and
lp_package_mu_stage), are not met and stand in signoff/pending. The sign-off table of the
rows is kept in runs/signoff_lna_extracted.md and the figures, with the records of the
longer runs, are in the datasheet (doc/datasheet.rst, sections 4 to 9). The main figures
are listed below, the worst over the five corners unless the row is set at tt alone.

| Row | Limit, full | Full, tt | Full, worst | Limit, low-power | Low-power, tt | Low-power, worst |
|---|---|---|---|---|---|---|
| Trimmed IIP3, transistors | >= -3 dBm | +13.22 dBm (code 10) | tt only | >= -7 dBm | +9.19 dBm (code 9) | tt only |
| Boost over code 0, transistors | >= 6 dB | 11.94 dB | tt only | | 9.65 dB | tt only |
| Model against transistors, code 0 and best +-1 to 4 | <= 1.5 dB | 0.64 dB | tt only | | 1.64 dB | tt only |
| Held IIP3, model | >= -7 dBm | +13.51 dBm | +3.79 dBm (ss_hot) | >= -7 dBm | +7.28 dBm | +1.62 dBm (ff_cold) |
| Best code, model | 2 to 29 | 9 to 12 | 4 and 26 (ss, ff) | 4 to 27 | 9 | 7 and 11 (ff, ss) |
| S21 across the band | >= 10 dB | 13.47 dB | 11.82 dB (ss_hot) | >= 8 dB | 9.39 dB | 8.17 dB (ss_hot) |
| NF across the band | <= 4.5 dB | 2.53 dB | 2.96 dB (ss_hot) | <= 4.5 dB | 3.09 dB | 3.63 dB (ss_hot) |
| S11 across the band | <= -8 dB | -15.58 dB | -13.09 dB (ff_hot) | <= -8 dB | -13.74 dB | -11.56 dB (ff_hot) |
| Receive power | <= 10 mW, code 31 | 8.50 mW | tt only | <= 3.0 mW, code 9 | 2.95 mW | tt only |
| Wake-up | <= 2 us, code 16 | 1.01 us | 1.25 us (ss_hot) | <= 1.5 us, code 7 | 1.10 us | 1.32 us (ss_hot) |
| Mode change, both ways | | | | <= 1.5 us | 0.37 us | 0.48 us (ss_hot) |
| Packaged S21 | >= 11 dB | 13.62 dB | 11.91 dB (ss_hot) | >= 8 dB | 9.51 dB | 8.25 dB (ss_hot) |
| Packaged NF | <= 4.5 dB | 2.32 dB | 2.76 dB (ss_hot) | <= 4.5 dB | 2.91 dB | 3.46 dB (ss_hot) |
| Packaged S11 | <= -8 dB | -13.67 dB | -11.64 dB (ff_hot) | <= -8 dB | -11.66 dB | -10.03 dB (ff_hot) |
| Supply impedance peak at the VDD pad | <= 10 ohm | 5.69 ohm | 7.73 ohm (ff_cold) | | | |
| Packaged amplifier mu to 40 GHz | >= 1.0 | 1.0042 | 1.0034 (ss_hot) | >= 1.0 | 1.0046 | 1.0038 (ss_hot) |
| Packaged M1 stage mu to 10 GHz, board ground | >= 1.0 | 0.879 | 0.847 (ff_cold, not met) | >= 1.0 | 0.924 | 0.890 (ff_cold, not met) |
| Packaged M1 stage mu to 10 GHz, output on the chip ground | >= 1.0 | 1.0255 | 1.0156 (ff_cold) | | | |

The full mode's wake-up at code 4, the lowest code in use, is 1.25 us at most (row
wakeup_lowest_code), and its IIP3 over -40 to -20 dBm per tone at code 10 is +0.61 dBm at
least (row iip3_levels). The packaged figures hold on the package model of the datasheet
(section 3): 1 nH bonds on RFIN and VDD, 0.15 pF of pad with the kit's 2 kV ESD diodes, and
the chip ground on two pads, each 0.3 nH from the board.

The trimmed IIP3 holds at the specification's -25 dBm per tone; at -40 dBm per tone the
trimmed code reads +6.43 dBm against +1.02 dBm at code 0 (runs/levels_tt.log).

The transistor trims at the 27 C points give codes 5, 10 and 24 (ss, tt, ff) in the full
mode and 11, 9 and 7 in the low-power mode, all within the design's aim of 4 to 27. The
model's mismatch samples give 4 to 7 at ss_hot and 14 to 27 at ff_hot (ten each,
runs/model_samples.log) and 9 to 14 at tt (30, runs/mc_model_tt.log).

Receive power at the held code is 6.51 to 9.97 mW over the corners in the full mode, and
2.35 to 3.50 mW in the low-power mode (runs/power_corners.log). `make touchstone` writes
two-port Touchstone files of each corner, ideal and packaged, at the corner's trimmed code
in the full mode; the tt pair is kept in doc/touchstone/.

## 4. Use

The project needs `signoff`, the sign-off command installed on this machine: it runs the
benches at every corner and judges each figure against the locked limits. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. ngspice 45 and the IHP SG13G2 kit under PDK_ROOT are needed too, with
OpenVAF for the model, Icarus Verilog 13 (ahead of any older Icarus on PATH, whose vvp
cannot run version 13's output) for the control block, and OpenROAD-flow-scripts in
FLOW_HOME with OpenROAD and Yosys for its flow, and Python 3 with the packages in
requirements.txt.

From a fresh clone:

```
make          # gm/ID tables, the core's GDS, the model's OSDI and the controller's Icarus image
make sim      # the typical benches, one after the other
make check    # pytest, the own layout rule measure, signoff run on each configuration, the pending list
```

The longer records run outside CI, each into runs/. On the schematic: `make corners`,
`make trim-corners`, `make sweep`, `make hold CODE=N PROCESS=tt|ss|ff`, `make mc-trim`,
`make mc-hold`, `make mc`, `make crossings`, `make envelope`. On the extracted core:
`make spacing CODE=N` (the trimmed code against code 0 at 40, 10 and 4 MHz spacing),
`make trim-accuracy CODE=N` (the code and its neighbours from -27 to -23 dBm per tone),
`make model-samples` (the model bench with ten samples at ss_hot and ff_hot),
`make power-corners` (receive power in both modes at each corner's held code and at code 31), `make trim-corners-extracted` (the trim at each process corner's 27 C
point), `make sweep-extracted` (transistors and model at all 32 codes, with the
CPU time of each), `make levels CODE=N` (two-tone from -40 to -10 dBm per tone and the
1 dB compression point), `make curves` (S-parameters and NF of both modes), `make touchstone` (Touchstone
files, ideal and packaged, at each corner's trimmed code), `make model-corners` (model
and transistors at ss_hot and ff_hot with the held code), `make mc-model` (the model
bench with 30 mismatch samples at tt) and `make stress` (the largest device voltages from
-20 to +5 dBm at ff_cold, tt and ss_hot, for the absolute maximum input power; the
present core's record ran at ff_cold alone, runs/stress_ff_cold.md). `flow/run.sh` runs the OpenROAD flow on lna_ctrl
by itself.

## 5. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file |
| model/ | lna_gm.va, the transconductance model of M1 and M3 |
| rtl/, tb/, flow/ | lna_ctrl.sv, its Icarus testbenches and d_cosim wrapper, and its OpenROAD configuration, constraints and run script |
| benches/ | ngspice decks, their post scripts, and the trim, model, margin, logic, flow and record scripts |
| layout/ | KLayout scripts that draw the core and the DAC, their drawing helpers, and rules.py, the own measure of LU.b and the wide-metal spacing |
| lna/ | Python measurement code: raw reader, tones and IIP3, NF, mu, settling, worst case, device look-up, gm/ID tables, the model's sweeps and fits, compression, crossings, logic and flow reports, Touchstone files |
| tests/ | pytest for lna/, the bench scripts' parsing and figures, and layout/rules.py, with own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | locked limits, the two configurations and the pending list |
| runs/ | records of the longer runs, each naming the command that made it |
| doc/ | datasheet, design review, design notes, and plots written by lna/gmid.py, benches/sweep_plot.py, benches/ac_plot.py and layout/lna_core.py |
| doc/touchstone/ | the Touchstone files of the typical corner, written by `make touchstone` |
