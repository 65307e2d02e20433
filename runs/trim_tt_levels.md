# Trim bench at tt with the trimmed code over input level

Run folders outside the project are shown as <scratch>.

Made by `signoff sim signoff/lna.toml trim --corner tt -j 1` on the extracted core, at commit 4bafaf5 with the level runs added to benches/trim.py. The summary and the bench's own output follow.

```
trim tt: step_check_db=-0.1074, runs=15, model_best_code=6, best_code=6, iip3_dbm=16.96, iip3_code0_dbm=1.9314, boost_db=15.028, model_err_best_db=-0.7784, model_err_db=0.3447, iip3_at_m40dbm_dbm=7.7612, iip3_at_m30dbm_dbm=9.1592, iip3_at_m25dbm_dbm=16.96, iip3_at_m20dbm_dbm=2.78, iip3_levels_min_dbm=2.78
row iip3_trimmed, met: 16.9598 dBm (at least -3) at tt
row iip3_boost, met: 15.0284 dB (at least 6) at tt
row model_agreement, met: 0.3447 dB (at most 1.5) at tt
row iip3_stretch, met: 16.9598 dBm (at least 0) at tt
Not a sign-off. Configured netlists; runs in <scratch>/trim_tt/spec
== command.log
  code   transistors   model
     0      1.931      1.902  compared
     2      6.404      6.436  compared
     3      8.538      8.634  compared
     4     10.828     11.024  compared
     5     13.499     13.801  compared
     6     16.960     16.181
     7     14.695     14.351  compared
     8     13.677     13.531  compared
     9     13.217     13.148  compared
    10     13.065     13.019  compared
    12     13.300     13.336
    16     15.005     15.488
    20     12.518     12.746
    24     10.715     10.773
    28      9.525      9.603
    31      8.872      8.937
step_check_db = -0.1074
runs = 15
model_best_code = 6
best_code = 6
iip3_dbm = 16.9598
iip3_code0_dbm = 1.9314
boost_db = 15.0284
model_err_best_db = -0.7784
model_err_db = 0.3447
iip3_at_m40dbm_dbm = 7.7612
iip3_at_m30dbm_dbm = 9.1592
iip3_at_m25dbm_dbm = 16.9598
iip3_at_m20dbm_dbm = 2.7800
iip3_levels_min_dbm = 2.7800
```
