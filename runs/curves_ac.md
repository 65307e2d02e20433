# S-parameter and noise curves

The curves doc/img/sparameters.png and doc/img/nf.png (full receive) and
doc/img/sparameters_lp.png and doc/img/nf_lp.png (low-power receive) come from one run of
the ac bench at tt (1.2 V, 27 C) on the extracted core. They show code 16, the middle one
of the bench's three codes. The S-parameter plots hold the bench's sweep from 0.1 to
10 GHz with its 41-point band sweep merged in. The NF is computed from the bench's .noise
run by lna/noise.py, as in benches/ac_post.py, with the load's own noise left out.

## 1. Command

The curves are made from the project's root by `make curves`, which runs the three
commands below.

```
signoff sim signoff/lna.toml ac --corner tt -j 2 --out build/signoff/curves_ac
python3 benches/ac_plot.py build/signoff/curves_ac/spec/ac/tt 16 doc/img/sparameters.png doc/img/nf.png
python3 benches/ac_plot.py build/signoff/curves_ac/spec/ac/tt_lp_1 16 doc/img/sparameters_lp.png doc/img/nf_lp.png
```

## 2. Band-edge values

The values that benches/ac_plot.py printed at the band edges, at code 16, are listed below.

| Figure | Full, 2.402 GHz | Full, 2.480 GHz | Low-power, 2.402 GHz | Low-power, 2.480 GHz | Unit |
|---|---|---|---|---|---|
| S21 | 13.657 | 13.639 | 9.607 | 9.694 | dB |
| S11 | -16.798 | -26.822 | -14.621 | -22.539 | dB |
| S22 | -13.567 | -14.361 | -11.311 | -12.421 | dB |
| S12 | -33.064 | -32.785 | -32.207 | -31.782 | dB |
| NF | 2.481 | 2.501 | 3.034 | 3.049 | dB |

The same run's rows, over codes 0, 16 and 31, read S21 at least 13.474 dB, S11 at most
-15.582 dB and NF at most 2.5257 dB in full receive, and 9.394 dB, -13.743 dB and
3.0913 dB in low-power receive. The run is of the core with M3 at 192 um, MD at 2:3 of it
and Cex at 7 um square (design notes 30 and 31).
