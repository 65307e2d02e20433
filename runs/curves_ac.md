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
| S21 | 13.147 | 13.130 | dB |
| S11 | -22.552 | -25.264 | dB |
| S22 | -12.071 | -13.601 | dB |
| S12 | -36.882 | -36.597 | dB |
| NF | 2.521 | 2.562 | dB |

The NF rises across the band, so its greatest value at code 16 is the one at 2.480 GHz. The
same run's rows, over codes 0, 16 and 31, read S21 at least 12.986 dB, S11 at most
-21.400 dB and NF at most 2.5819 dB, all at code 0, which the DAC does not touch. The run
is of the design with the narrowed DAC reference (unit about 1.7 uA at tt).
