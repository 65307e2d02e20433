# Touchstone record

The Touchstone views of the IP were written by `make touchstone` on the extracted core,
at the five locked corners, each at the code that its process corner's extracted trim
record holds. Two files were written for each corner into build/touchstone/, and the tt
pair was copied to doc/touchstone/.

## 1. Bench

benches/touchstone.sp holds two copies of the amplifier at one code, set by the deck
parameter `code`. The ideal copy has 50 ohm ports at RFIN and RFOUT, as the ac bench. The
packaged copy sits on the package model of benches/package_model.sp, which the packaged
bench includes too, with RFOUT loaded on chip against the chip ground. One sp sweep runs
from 0.1 to 10 GHz at 40 points a decade, and a second runs from 2.402 to 2.480 GHz in
2 MHz steps, the coarsest linear grid that holds 2.402, 2.44 and 2.48 GHz. There is no
noise run. benches/touchstone_post.py prints S21 and S11 of each copy at the three band
points.

benches/touchstone_export.py merges the two sweeps into 121 points and writes them with
lna/touchstone.py as `# GHZ S MA R 50`. benches/touchstone_check.py reads each file back
and compares its grid with the run's sweeps, and its S21 and S11 at the three band points
with the figures that the run printed, within 0.01 dB.

The package model was moved out of benches/package.sp into benches/package_model.sp as
the subcircuit lna_package, with its elements in their old order. The packaged bench was
run at all five corners on the extracted core before and after the move. Its printed
figures are identical, and so is every vector of its raw files.

## 2. Command

The codes were read from runs/trim_tt_extracted.log, runs/trim_ss_27c_extracted.log and
runs/trim_ff_27c_extracted.log. `make touchstone` ran the commands below from the
project's root, each followed by the export, and then the check.

```
signoff sim signoff/lna.toml touchstone --corner tt --at code=16 -j 2 --out build/signoff/touchstone_tt
signoff sim signoff/lna.toml touchstone --corner ss_hot,ss_cold --at code=6 -j 2 --out build/signoff/touchstone_ss
signoff sim signoff/lna.toml touchstone --corner ff_hot,ff_cold --at code=23 -j 2 --out build/signoff/touchstone_ff
python3 benches/touchstone_check.py build/touchstone tt=build/signoff/touchstone_tt \
  ss_hot=build/signoff/touchstone_ss ss_cold=build/signoff/touchstone_ss \
  ff_hot=build/signoff/touchstone_ff ff_cold=build/signoff/touchstone_ff
```

The whole target took 21 s of wall time (31 s of CPU) for the five corners, with two
ngspice runs at a time. The check printed the line below.

```
touchstone check: 10 files agree with their runs within 0.01 dB
```

## 3. Band figures

S21 and S11 of the written files at each corner are listed below, in dB at 2.402, 2.44 and
2.48 GHz. The check held them within 0.01 dB of the figures that the bench
printed.

| Corner | Code | S21, ideal | S11, ideal | S21, packaged | S11, packaged |
|---|---|---|---|---|---|
| tt | 16 | 13.147, 13.184, 13.130 | -22.552, -28.597, -25.264 | 13.335, 13.382, 13.337 | -19.024, -24.027, -33.910 |
| ss_hot | 6 | 11.403, 11.358, 11.226 | -25.669, -24.404, -19.613 | 11.529, 11.502, 11.391 | -17.959, -19.571, -19.353 |
| ss_cold | 6 | 12.541, 12.503, 12.378 | -34.865, -24.622, -19.146 | 12.736, 12.711, 12.601 | -24.963, -28.643, -23.495 |
| ff_hot | 23 | 13.198, 13.372, 13.450 | -16.188, -19.751, -25.033 | 13.396, 13.577, 13.662 | -14.414, -17.188, -21.418 |
| ff_cold | 23 | 14.116, 14.270, 14.326 | -16.441, -18.202, -18.904 | 14.401, 14.564, 14.628 | -16.703, -19.715, -23.198 |
