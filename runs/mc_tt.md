# Mismatch record at tt

These figures come from 30 mismatch samples of the ac and rx benches at tt (1.2 V, 27 C),
on the schematic of commit c1296d4 (the narrowed DAC reference, Ld returning to the
undamped 96 pF). signoff switches the kit to its mismatch libraries and runs sample N with
seed N, so the draw is fixed. Each bench was run on three threads, and benches/mc.py
summarised both runs:

```
signoff sim signoff/lna.toml ac --schematic --corner tt --samples 30 -j 3 --out build/signoff/mc_ac
signoff sim signoff/lna.toml rx --schematic --corner tt --samples 30 -j 3 --out build/signoff/mc_rx
python3 benches/mc.py build/signoff/mc_ac build/signoff/mc_rx
```

## 1. Results

The table below is the output of benches/mc.py. The nominal column is the run without
mismatch, and sigma is the sample standard deviation. Every supply current includes the
50 uA that the bench's ideal source feeds into IREF.

| Figure | Unit | Nominal | Mean | Sigma | Least | Greatest | Samples |
|---|---|---|---|---|---|---|---|
| S21, worst of codes 0, 16, 31 | dB | 12.28 | 12.32 | 0.20 | 11.78 | 12.75 | 30 |
| NF, worst of codes 0, 16, 31 | dB | 2.556 | 2.557 | 0.012 | 2.534 | 2.583 | 30 |
| S11, worst of codes 0, 16, 31 | dB | -14.51 | -14.53 | 0.21 | -15.01 | -13.99 | 30 |
| mu, least of amplifier and stage |  | 1.0516 | 1.0515 | 0.0003 | 1.0509 | 1.0520 | 30 |
| Supply current, code 0, ac copies | mA | 6.743 | 6.826 | 0.277 | 6.286 | 7.533 | 30 |
| Supply current, code 16, ac copies | mA | 6.811 | 6.897 | 0.279 | 6.349 | 7.604 | 30 |
| Supply current, code 31, ac copies | mA | 6.872 | 6.959 | 0.280 | 6.405 | 7.667 | 30 |
| Supply current, code 31 | mA | 6.872 | 7.031 | 0.335 | 6.226 | 7.644 | 30 |
| Transient gain, code 31 | dB | 12.79 | 12.84 | 0.13 | 12.52 | 13.09 | 30 |
| Receive power, code 31 | mW | 8.30 | 8.49 | 0.40 | 7.53 | 9.23 | 30 |

## 2. Notes

Every sample meets the rows that the two benches serve: the least S21 is 11.78 dB, the
greatest NF 2.583 dB, the greatest S11 -13.99 dB, the least mu 1.0509, the least transient
gain 12.52 dB and the greatest receive power 9.23 mW. Both signoff runs exited with 0.

The ac bench holds copies of the amplifier for the S-parameters, M1's stage and the noise,
and every device draws its own mismatch. In one ac sample, S21 and S11 therefore come from
one part and NF from another, and the ac supply current is the mean of its copies. The rx
bench holds one part, so its supply current (sigma 0.335 mA, 4.9% of the nominal) is the
spread of a single amplifier. That spread follows M1's gate bias, set by the diode MB
(0.4 um by 0.15 um) at a ratio of 1 to 120.

The judged rows of these benches carry no samples in the configuration, so the run's
spec/values.csv holds only their nominal values. benches/mc.py takes the corner and netlist
from that file and reads every sample's figures from the sample's own logs
(spec/BENCH/tt_sample_N/run.log and post.log).
