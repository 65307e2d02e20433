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

The first sizes came from gm/ID tables that `make gmid` writes from ngspice sweeps
(lna/gmid.py, plot in doc/img/gmid.png). The final sizes came from transistor two-tone
runs and the headroom at 1.08 V (runs/exploration.md, doc/design_notes.rst). M1 is 48 um at
L = 0.15 um and carries about 6 mA. M2 is 1536 um wide, so that its low VGS leaves X room
under VCAS at 1.08 V, and MC1 of the cascode replica sits near M1's density, so that X
follows M1's saturation voltage. IREF lands on a long, low-density diode (MR), and a PMOS
copy of it feeds the M1 mirror MB.

Lg, Ls and Ld are lumped inductors with Q = 10 at 2.44 GHz (cells/inductor_q10.sp)
outside the drawn core. The core (cells/lna_core.sp) holds M1, M2, M3, the diode MD, the
reference, the mirror MB, the cascode bias, the power-down switches and the DAC
(cells/trim_dac.sp). The stage (cells/lna.sp, subcircuit lna_stage) adds Ls, Ld, the
snubber, Cex, the coupling and bias resistors and the decoupling, and the top (lna) adds
the input match and the output tap.

The core is drawn by layout/lna_core.py with the kit's PCells (doc/img/layout.png). It
measures 137.5 by 49.3 um. M3 and MD form one common-centroid row of 4 um fingers, MB sits
beside M1, and the DAC's 31 unit sources and 25 reference units form one common-centroid
array with a ring of dummies (layout/trim_dac.py). From the drawing on, every row of
signoff/lna.toml runs on the extracted core.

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

IREF sits at 0.35 V (ff_hot) to 0.46 V (ss_cold), so its source must keep its current down
to VDD less 0.46 V, which is 0.62 V at 1.08 V. A kit PMOS mirror of 20 um at L = 2 um feeds
it with M1's current within 0.8% of an ideal source at every corner (iref bench, row
iref_mirror, runs/iref.md).

In power-down, VB1, VB3 and VCAS are pulled to VSS and the DAC reference and the PMOS copy
are cut, so the supply current is IREF plus leakage (50.0 to 50.2 uA, idd_off of the rx
bench). While every code bit is low, a series stack in the DAC holds VB3 at VSS.

## 3. Results

Every figure below is on the extracted core (the drawn core extracted by Magic, with its
wiring capacitance and drawn diffusion areas, inside the schematic of cells/lna.sp), from
`signoff run signoff/lna.toml`, whose table is kept in runs/signoff_lna_extracted.md.
The worst column is the worst of the five locked corners. The same benches on the
schematic are in runs/corners_schematic.md.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| S21, codes 0, 16, 31 | >= 10 dB | 13.21 dB | 11.34 dB | ss_hot |
| NF, codes 0, 16, 31 | <= 4.5 dB | 2.57 dB | 3.05 dB | ss_hot |
| S11, codes 0, 16, 31 | <= -8 dB | -21.26 dB | -15.45 dB | ff_hot |
| mu, amplifier and M1's stage, 0.1 to 10 GHz | > 1 | 1.0244 | 1.0147 | ff_cold |
| Trimmed IIP3 (code 16) | >= -3 dBm | +15.01 dBm | | tt only |
| Boost over code 0 | >= 6 dB | 13.07 dB | | tt only |
| Receive power, code 31 | <= 10 mW | 8.48 mW | | tt only |
| Transient gain, code 31 | >= 10 dB | 13.83 dB | 12.05 dB | ss_hot |
| Wake-up, code 16 | <= 2 us | 1.03 us | 1.26 us | ss_hot |
| M1's current, IREF from a PMOS mirror | within 2% | +0.25% | +0.80% | ff_cold |
| Least VDS - VDSAT of M1 and M2 (lna_core) | >= 0.15 V | 0.285 V | 0.182 V | ss_cold |

Also measured, with no row of their own (runs/corners_extracted.md): S22 is -10.1 dB or
lower and S12 -35.6 dB or lower across the band at every corner, and the least VDS over
VDSAT is 0.182 V for M1 and 0.378 V for M2 (row headroom of signoff/lna_core.toml).

The records of the longer runs are listed below, each with the run that made it.

| Record | What | Where |
|---|---|---|
| process corners | trim search at each process corner's 27 C point, 32-code sweeps, held codes | runs/corners.md, doc/img/iip3_code.png |
| mismatch | 3 fixed-seed samples of the search and hold at each process corner; 30 samples of ac and rx at tt | runs/corners.md, runs/mc_tt.md |
| crossings | ac, rx, wake and margin at fast, 85 C, 1.08 V; slow, cold, 1.32 V; passives against transistors | runs/crossings.md |
| tone spacing | two-tone at 40, 10 and 4 MHz spacing, best code and code 0 | runs/corners.md, doc/img/iip3_spacing.png |
| envelope | least instantaneous VDS of M1 and M2 in the two-tone at ss_hot and at fast, 85 C, 1.08 V | runs/corners.md |

The records above are on the schematic, except where a record names the extracted core.
The held IIP3 stays at +2.84 dBm or more at every corner, crossing and mismatch sample.
The best code of the slow process corner sits at an end of the range (3 on the extracted
core, 30 or 31 on the schematic), outside the aim of 4 to 27, and the schematic's boost at
the fast process corner is 4.6 to 5.4 dB. Neither misses a row today, since the trim rows
on transistors stand at tt, and the design review keeps both open under DR3.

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
make          # gm/ID tables and the core's GDS (build/gds/lna_core.gds)
make sim      # the typical benches, one after the other
make check    # pytest, the own layout rule measure, signoff run on each configuration, the pending list
```

The longer records run outside CI, each into runs/: `make corners`, `make trim-corners`,
`make sweep`, `make hold CODE=N PROCESS=tt|ss|ff`, `make mc-trim`, `make mc-hold`,
`make mc`, `make crossings`, `make envelope`, `make spacing CODE=N`. They run on the
schematic.

## 5. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file |
| benches/ | ngspice decks, their post scripts, and the trim, margin and record scripts |
| layout/ | KLayout scripts that draw the core and the DAC, their drawing helpers, and rules.py, the own measure of LU.b and the wide-metal spacing |
| lna/ | Python measurement code: raw reader, tones and IIP3, NF, mu, settling, worst case, device look-up, gm/ID tables |
| tests/ | pytest for lna/ and layout/rules.py, with own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | locked limits, the two configurations and the pending list |
| runs/ | records of the longer runs, each naming the command that made it |
| doc/ | design review, design notes, and plots written by lna/gmid.py, benches/sweep_plot.py and layout/lna_core.py |
