# Wake-up into low-power receive against the cascode bias

The wake bench into the low-power mode was run on the schematic at code 12, in a scratch
copy of the project shown as <scratch>, by `signoff sim signoff/lna.toml wake --corner
ss_hot,ss_cold --schematic --at lp=1 --at code=12`. The first run is the core with the
cascode bias following VB1 down to 3/10 of its current (the slice of that time); the
second, at ss_hot,
adds the slice XMN2l with its switch XMlp, on in low-power receive (design note 33). The
figures that benches/wake_post.py printed are listed below, in us.

| Cascode bias in low-power receive | Corner | Supply within 1% | G3 within 1 mV | VB3 within 1 mV | Wake-up | Margin of ready |
|---|---|---|---|---|---|---|
| follows VB1 | ss_hot | 3.0498 | 0.7138 | 0.7057 | 3.0498 | -1.2999 |
| follows VB1 | ss_cold | 2.9121 | 0.7909 | 0.7797 | 2.9121 | -1.1622 |
| XMN2l switched in | ss_hot | 1.2832 | 0.7044 | 0.7014 | 1.2832 | 0.4667 |

The supply current settles last, on VCAS's 48 pF. The present core's figures, on the
extracted core at code 7, are rows lp_wakeup and lp_mode_change in
runs/signoff_lna_extracted.md.
