# Touchstone record

The Touchstone views of the IP were written by `make touchstone` on the extracted core in
the full receive mode (M3 at 192 um, Cex at 7 um square),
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
signoff sim signoff/lna.toml touchstone --corner tt --at code=10 -j 2 --out build/signoff/touchstone_tt
signoff sim signoff/lna.toml touchstone --corner ss_hot,ss_cold --at code=5 -j 2 --out build/signoff/touchstone_ss
signoff sim signoff/lna.toml touchstone --corner ff_hot,ff_cold --at code=24 -j 2 --out build/signoff/touchstone_ff
python3 benches/touchstone_check.py build/touchstone tt=build/signoff/touchstone_tt \
  ss_hot=build/signoff/touchstone_ss ss_cold=build/signoff/touchstone_ss \
  ff_hot=build/signoff/touchstone_ff ff_cold=build/signoff/touchstone_ff
```

The check printed the line below.

```
touchstone check: 10 files agree with their runs within 0.01 dB
```

## 3. Band figures

S21 and S11 of the written files at each corner are listed below, in dB at 2.402, 2.44 and
2.48 GHz. The check held them within 0.01 dB of the figures that the bench
printed.

| Corner | Code | S21, ideal | S11, ideal | S21, packaged | S11, packaged |
|---|---|---|---|---|---|
| tt | 10 | 13.588, 13.627, 13.575 | -16.591, -20.428, -26.595 | 13.742, 13.787, 13.741 | -14.457, -17.195, -21.237 |
| ss_hot | 5 | 11.953, 11.946, 11.855 | -16.072, -19.738, -25.569 | 12.021, 12.026, 11.950 | -13.126, -15.180, -17.656 |
| ss_cold | 5 | 13.146, 13.137, 13.041 | -18.873, -24.186, -34.165 | 13.292, 13.291, 13.206 | -15.922, -19.057, -23.803 |
| ff_hot | 24 | 13.703, 13.854, 13.906 | -14.145, -17.095, -21.517 | 13.879, 14.035, 14.091 | -12.570, -14.851, -18.015 |
| ff_cold | 24 | 14.645, 14.771, 14.797 | -15.847, -18.293, -20.191 | 14.913, 15.046, 15.076 | -15.287, -18.238, -22.326 |
