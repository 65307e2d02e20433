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
                                   VDD
                                    |
                                Ld (Q 10)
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
      IREF (50 uA) --> VB1, MB diode    Ls (Q 10)
                                         |
                                        VSS
```

The first sizes came from gm/ID tables that `make gmid` writes from ngspice sweeps
(lna/gmid.py, plot in doc/img/gmid.png), which put the g3 zero of a 0.2 um device at
VGS = 0.60 V. In the trim bench's operating point at tt, code 11, M1 carries 5.96 mA
(124 uA/um, VGS = 0.84 V, past that zero) and M3 0.20 mA at a gm/ID of 19.9 /V. The final
sizes came from transistor two-tone runs (runs/exploration.md, doc/design_notes.rst).

Lg, Ls and Ld are lumped inductors with Q = 10 at 2.44 GHz (cells/inductor_q10.sp)
outside the drawn core. The core (cells/lna_core.sp) holds M1, M2, M3, the diode MD, the
mirror MB, the cascode bias and the DAC (cells/trim_dac.sp). The top (cells/lna.sp) adds
the matching network, the coupling and bias resistors and the decoupling.

## 2. Ports

The ports of the subcircuit `lna` are listed below.

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input from a 50 ohm source, DC-blocked by Cin |
| RFOUT | output | RF output into a 50 ohm load, DC-blocked by the tap |
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | reference current of 50 uA, sunk on chip in every state |
| EN | input | 1 = receive, 0 = power-down |
| CODE4 ... CODE0 | input | M3 bias trim, binary, CODE4 is the MSB; code 0 turns M3 off |

In power-down, VB1, VB3 and VCAS are pulled to VSS and the DAC reference is cut, so the
supply current is IREF plus leakage (50 uA at tt, idd_off of every bench).

## 3. Results

Every figure below is on the schematic (transistors with estimated wire loads, no
layout yet). The table is from `signoff run signoff/lna.toml`, whose own table is kept in
runs/signoff_lna_schematic.md, and the tt column from the same run's bench logs. The worst
column is the worst of the five locked corners.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| S21, codes 0, 16, 31 | >= 10 dB | 13.34 dB | 11.45 dB | ss_hot |
| NF, codes 0, 16, 31 | <= 4.5 dB | 2.53 dB | 3.07 dB | ss_hot |
| S11, codes 0, 16, 31 | <= -8 dB | -19.87 dB | -14.49 dB | ff_hot |
| mu, 0.1 to 10 GHz | > 1 | 1.042 | 1.033 | ss_hot |
| Trimmed IIP3 | >= -3 dBm | +10.14 dBm | | tt only |
| Boost over code 0 | >= 6 dB | 9.45 dB | | tt only |
| Receive power, code 31 | <= 10 mW | 8.18 mW | | tt only |
| Transient gain, code 31 | >= 10 dB | 14.83 dB | 13.20 dB | ss_hot |
| Wake-up, code 16 | <= 2 us | 1.14 us | 1.32 us | ss_hot |

The trim search at tt found code 11, where the IIP3 is +10.14 dBm against +0.69 dBm at
code 0. `make sweep` ran all 32 codes on transistors at tt (runs/sweep_tt.csv,
doc/img/iip3_code.png). The maximum is inside the range, and each IM3 side gains more
than 9 dB over code 0. `make hold CODE=11` held that code at -40 and 85 C
(runs/hold_tt.log), where the IIP3 is +7.58 and +9.45 dBm against +0.82 and +0.53 dBm at
code 0. The same sweep at the slow and fast process corners (27 C, 1.2 V) puts the best
code at 16 and 7; doc/design_review.rst gives those figures and what they leave open.

The rows that wait for the Verilog-A model and the control logic are listed, with their
reasons, in signoff/pending.

## 4. Use

The project needs `signoff`, the sign-off command installed on this machine: it runs the
benches at every corner and judges each figure against the locked limits. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. ngspice 45 and the IHP SG13G2 kit under PDK_ROOT are needed too, and Python 3
with the packages in requirements.txt.

From a fresh clone:

```
make sim      # the typical benches, one after the other
make check    # gm/ID tables, pytest, signoff run on each configuration, the pending list
```

`make sweep` and `make hold CODE=N` are longer records, run outside CI.

## 5. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file |
| benches/ | ngspice decks, their post scripts and the trim command |
| lna/ | Python measurement code: raw reader, tones and IIP3, NF, mu, settling, worst case, gm/ID tables |
| tests/ | pytest for lna/, with own inputs in tests/cases/ |
| signoff/ | locked limits, the configuration and the pending list |
| runs/ | records of the longer runs: CSV and logs written by benches/trim.py through `make sweep` and `make hold` |
| doc/ | design review, design notes, and plots written by lna/gmid.py and benches/sweep_plot.py |
