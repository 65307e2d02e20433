# Mismatch record at tt

These figures come from 30 mismatch samples of the ac and rx benches at tt (1.2 V, 27 C),
on the schematic of commit 5962151 (cells/lna.sp with Ld at 2.2 nH and the 100 ohm and
0.15 pF snubber on D, around cells/lna_core.sp without the estimated wire loads). signoff
switches the kit to its mismatch libraries and runs sample N with seed N, so the draw is
fixed. Each bench was run on two threads, and benches/mc.py summarised both runs:

```
signoff sim signoff/lna.toml ac --schematic --corner tt --samples 30 -j 2 --out AC_DIR
signoff sim signoff/lna.toml rx --schematic --corner tt --samples 30 -j 2 --out RX_DIR
python3 benches/mc.py AC_DIR RX_DIR
```

## 1. Results

The table below is the output of benches/mc.py. The nominal column is the run without
mismatch, and sigma is the sample standard deviation. Every supply current includes the
50 uA that the bench's ideal source feeds into IREF.

| Figure | Unit | Nominal | Mean | Sigma | Least | Greatest | Samples |
|---|---|---|---|---|---|---|---|
| S21, worst of codes 0, 16, 31 | dB | 12.64 | 12.66 | 0.15 | 12.16 | 12.95 | 30 |
| NF, worst of codes 0, 16, 31 | dB | 2.549 | 2.551 | 0.012 | 2.530 | 2.580 | 30 |
| S11, worst of codes 0, 16, 31 | dB | -14.57 | -14.59 | 0.14 | -14.93 | -14.26 | 30 |
| mu, least of amplifier and stage |  | 1.0515 | 1.0515 | 0.0002 | 1.0510 | 1.0520 | 30 |
| Supply current, code 0, ac copies | mA | 6.766 | 6.828 | 0.198 | 6.413 | 7.227 | 30 |
| Supply current, code 16, ac copies | mA | 6.902 | 6.966 | 0.200 | 6.554 | 7.363 | 30 |
| Supply current, code 31, ac copies | mA | 7.020 | 7.086 | 0.202 | 6.674 | 7.489 | 30 |
| Supply current, code 31 | mA | 7.020 | 7.096 | 0.390 | 5.955 | 7.949 | 30 |
| Transient gain, code 31 | dB | 13.37 | 13.38 | 0.14 | 12.91 | 13.66 | 30 |
| Receive power, code 31 | mW | 8.49 | 8.58 | 0.46 | 7.22 | 9.60 | 30 |

## 2. Notes

Every sample meets the rows that the two benches serve. The least S21 is 12.16 dB (sample 12),
the greatest NF 2.580 dB (sample 1), the greatest S11 -14.26 dB (sample 22), the least mu
1.0510 (sample 5), the least transient gain 12.91 dB (sample 12) and the greatest receive
power 9.60 mW (sample 5). Both signoff runs exited with 0.

The ac bench holds three copies of the amplifier (S-parameters, M1's stage and noise), and
every device draws its own mismatch. In one ac sample, S21 and S11 therefore come from one
part and NF from another, and the ac supply current is the mean of three parts. The rx
bench holds one part, so its supply current (sigma 0.390 mA, 5.6% of the nominal) is the
spread of a single amplifier.

That spread follows M1's gate bias. Over the 30 rx samples, the supply current at code 31
and V(G1) correlate at 0.99, and V(G1) has a sigma of 13.9 mV. V(G1) is the gate voltage of
the diode MB (0.4 um by 0.15 um), which sets M1's current at a ratio of 1 to 120.

The judged rows of these benches carry no samples in the configuration, so the run's
spec/values.csv holds only their nominal values. benches/mc.py takes the corner and netlist
from that file and reads every sample's figures from the sample's own logs
(spec/BENCH/tt_sample_N/run.log and post.log).
