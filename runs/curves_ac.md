# S-parameter and noise curves

The curves doc/img/sparameters.png and doc/img/nf.png come from one run of the ac bench at
tt (1.2 V, 27 C) on the extracted core. They show code 16, the middle one of the bench's
three codes. The S-parameter plot holds the bench's sweep from 0.1 to 10 GHz with its
41-point band sweep merged in. The NF is computed from the bench's .noise run by
lna/noise.py, as in benches/ac_post.py, with the load's own noise left out.

## 1. Command

The curves are made from the project's root by `make curves`, which runs the two commands
below.

```
signoff sim signoff/lna.toml ac --corner tt -j 1 --out build/signoff/curves_ac
python3 benches/ac_plot.py build/signoff/curves_ac/spec/ac/tt 16 doc/img/sparameters.png doc/img/nf.png
```

## 2. Band-edge values

The values that benches/ac_plot.py printed at the band edges, at code 16, are listed below.

| Figure | 2.402 GHz | 2.480 GHz | Unit |
|---|---|---|---|
| S21 | 13.214 | 13.194 | dB |
| S11 | -22.699 | -24.742 | dB |
| S22 | -12.099 | -13.632 | dB |
| S12 | -36.906 | -36.624 | dB |
| NF | 2.513 | 2.554 | dB |

The NF rises across the band, so its greatest value at code 16 is the one at 2.480 GHz. The
same run's rows, over codes 0, 16 and 31, match the tt column of the extracted sign-off
table (runs/signoff_lna_extracted.md): S21 at least 12.986 dB, S11 at most -21.400 dB and
NF at most 2.5819 dB. The run is of the design with the tank's return repair and MD 5:6
of M3.
