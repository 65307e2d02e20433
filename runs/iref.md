# Reference pin record

The IREF pin takes 50 uA into the diode MR, and the core mirrors that current into the
bias of M1. On the chip the pin is fed from a PMOS mirror, whose output sits at VDD less
the pin voltage. This record compares M1's drain current with IREF fed from an ideal
source and from a plain kit PMOS mirror outside the IP, at the five locked corners, on the
circuit of commit 5962151. It was run on the schematic and on the extracted core. The row
iref_mirror of signoff/lna.toml holds M1's current within 2% of the ideal-source case at
every corner.

## 1. Bench

benches/iref.sp holds two copies of the amplifier at code 0, with 50 ohm on RFIN and RFOUT.
One copy takes IREF from an ideal 50 uA source. The other takes it from an sg13_lv_pmos
mirror (20 um by 2 um, 4 fingers, for both devices) whose diode is fed by an ideal 50 uA
sink. Code 0 turns M3 off, so the current through the source inductor Ls is M1's own. Ls
lies outside the drawn core, so its name survives extraction. The bench prints the
figures below.

| Figure | Meaning |
|---|---|
| i_m1_ideal_ma | M1's drain current with the ideal source |
| i_m1_mirror_ma | M1's drain current with the PMOS mirror |
| iref_error_pct | difference of the two, in percent of the ideal case |
| i_ref_mirror_ua | current that the mirror delivers into IREF |
| v_iref, v_iref_mirror | pin voltage with the ideal source and with the mirror |
| v_x_ideal, v_x_mirror | voltage at X, the drain of M1, in each copy |

The bench is the entry iref of signoff/lna.toml. It was run at each corner on its own, from
the project's root, on the schematic and through the scratch configuration of
runs/corners_extracted.md, which adds the layout key:

```
signoff sim signoff/lna.toml iref --schematic --corner CORNER -j 1 --out DIR
signoff sim EXTRACTED.toml iref --corner CORNER -j 1 --out DIR
```

## 2. Results

The table below gives the figures on the schematic. The last column is the voltage across
the mirror's output device.

| Corner | VDD | Temperature | M1, ideal (mA) | M1, mirror (mA) | Error (%) | Mirror output (uA) | Pin, ideal (V) | Pin, mirror (V) | Mirror VSD (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 27 C | 6.450 | 6.466 | +0.25 | 50.15 | 0.405 | 0.405 | 0.795 |
| ss_hot | 1.08 V | 85 C | 5.747 | 5.735 | -0.20 | 49.84 | 0.437 | 0.436 | 0.644 |
| ss_cold | 1.08 V | -40 C | 5.696 | 5.678 | -0.32 | 49.78 | 0.464 | 0.464 | 0.616 |
| ff_hot | 1.32 V | 85 C | 6.848 | 6.898 | +0.73 | 50.44 | 0.348 | 0.349 | 0.971 |
| ff_cold | 1.32 V | -40 C | 6.872 | 6.927 | +0.80 | 50.48 | 0.377 | 0.377 | 0.943 |

The table below gives the same figures on the extracted core.

| Corner | VDD | Temperature | M1, ideal (mA) | M1, mirror (mA) | Error (%) | Mirror output (uA) | Pin, ideal (V) | Pin, mirror (V) | Mirror VSD (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 27 C | 6.450 | 6.466 | +0.25 | 50.15 | 0.405 | 0.405 | 0.795 |
| ss_hot | 1.08 V | 85 C | 5.747 | 5.735 | -0.20 | 49.84 | 0.437 | 0.436 | 0.644 |
| ss_cold | 1.08 V | -40 C | 5.696 | 5.678 | -0.32 | 49.78 | 0.464 | 0.464 | 0.616 |
| ff_hot | 1.32 V | 85 C | 6.848 | 6.898 | +0.73 | 50.44 | 0.348 | 0.349 | 0.971 |
| ff_cold | 1.32 V | -40 C | 6.872 | 6.927 | +0.80 | 50.48 | 0.377 | 0.377 | 0.943 |

## 3. Notes

The row iref_mirror is met at every corner, on both netlists. The error runs from -0.32% at
ss_cold to +0.80% at ff_cold, and every run exited with 0. The pin sits between 0.35 and
0.46 V at the five corners, so the mirror's output keeps at least 0.61 V at 1.08 V.

The two tables agree to the digits given, because the extracted core adds capacitance alone
and the bench is an operating point.

M1's error follows the current that the mirror delivers. At 1.08 V its output device keeps
0.62 to 0.64 V and delivers 49.78 to 49.84 uA, and M1's current falls by 0.20 to 0.32%. At
1.32 V it keeps 0.94 to 0.97 V and delivers 50.44 to 50.48 uA, and M1's current rises by
0.73 to 0.80%. The voltage at X moves by less than 1 mV between the two copies.
