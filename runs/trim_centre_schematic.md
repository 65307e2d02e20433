# DAC step candidates on the schematic, model bench

Made by `signoff sim signoff/lna.toml model --corner tt,ss_hot,ff_hot --samples 0 --schematic -j 2`,
once on the design as it is (MD 1:2 of M3) and once in a copy with MD at 96 um and 24
fingers, 1:1 with M3, so that one DAC unit sets half the M3 current. The model picks the
code at each process corner's 27 C, 1.2 V point and holds it at the corner's supply and
temperature. The 1:1 candidate is not in the design: it is not drawn, and no transistor
search has run on it. Each point's 32-code curve follows its summary.

## MD 1:2 of M3, as drawn

```
model tt: best_code=18, iip3_trim_point_dbm=7.9508, iip3_code0_trim_point_dbm=1.0325, iip3_dbm=7.9508
model ss_hot: best_code=31, iip3_trim_point_dbm=10.203, iip3_code0_trim_point_dbm=1.4253, iip3_dbm=5.7079
model ff_hot: best_code=9, iip3_trim_point_dbm=5.529, iip3_code0_trim_point_dbm=0.6374, iip3_dbm=3.8678
Not a sign-off. Schematic of lna_core; runs in <scratch>/model_base/spec
== tt
code  0:   1.033 dBm at 27 C, 1.2 V
code  1:   3.254 dBm at 27 C, 1.2 V
code  2:   4.956 dBm at 27 C, 1.2 V
code  3:   6.275 dBm at 27 C, 1.2 V
code  4:   7.155 dBm at 27 C, 1.2 V
code  5:   7.591 dBm at 27 C, 1.2 V
code  6:   7.733 dBm at 27 C, 1.2 V
code  7:   7.786 dBm at 27 C, 1.2 V
code  8:   7.774 dBm at 27 C, 1.2 V
code  9:   7.802 dBm at 27 C, 1.2 V
code 10:   7.775 dBm at 27 C, 1.2 V
code 11:   7.785 dBm at 27 C, 1.2 V
code 12:   7.798 dBm at 27 C, 1.2 V
code 13:   7.872 dBm at 27 C, 1.2 V
code 14:   7.828 dBm at 27 C, 1.2 V
code 15:   7.855 dBm at 27 C, 1.2 V
code 16:   7.879 dBm at 27 C, 1.2 V
code 17:   7.893 dBm at 27 C, 1.2 V
code 18:   7.951 dBm at 27 C, 1.2 V
code 19:   7.878 dBm at 27 C, 1.2 V
code 20:   7.881 dBm at 27 C, 1.2 V
code 21:   7.880 dBm at 27 C, 1.2 V
code 22:   7.868 dBm at 27 C, 1.2 V
code 23:   7.850 dBm at 27 C, 1.2 V
code 24:   7.833 dBm at 27 C, 1.2 V
code 25:   7.722 dBm at 27 C, 1.2 V
code 26:   7.643 dBm at 27 C, 1.2 V
code 27:   7.554 dBm at 27 C, 1.2 V
code 28:   7.461 dBm at 27 C, 1.2 V
code 29:   7.370 dBm at 27 C, 1.2 V
code 30:   7.286 dBm at 27 C, 1.2 V
code 31:   7.198 dBm at 27 C, 1.2 V
code 18 held:   7.951 dBm at 27 C, 1.2 V
== ss_hot
code  0:   1.425 dBm at 27 C, 1.2 V
code  1:   5.015 dBm at 27 C, 1.2 V
code  2:   8.115 dBm at 27 C, 1.2 V
code  3:   8.739 dBm at 27 C, 1.2 V
code  4:   7.660 dBm at 27 C, 1.2 V
code  5:   6.807 dBm at 27 C, 1.2 V
code  6:   6.307 dBm at 27 C, 1.2 V
code  7:   5.993 dBm at 27 C, 1.2 V
code  8:   5.822 dBm at 27 C, 1.2 V
code  9:   5.741 dBm at 27 C, 1.2 V
code 10:   5.721 dBm at 27 C, 1.2 V
code 11:   5.782 dBm at 27 C, 1.2 V
code 12:   5.828 dBm at 27 C, 1.2 V
code 13:   5.939 dBm at 27 C, 1.2 V
code 14:   6.079 dBm at 27 C, 1.2 V
code 15:   6.237 dBm at 27 C, 1.2 V
code 16:   6.440 dBm at 27 C, 1.2 V
code 17:   6.590 dBm at 27 C, 1.2 V
code 18:   6.803 dBm at 27 C, 1.2 V
code 19:   7.035 dBm at 27 C, 1.2 V
code 20:   7.278 dBm at 27 C, 1.2 V
code 21:   7.548 dBm at 27 C, 1.2 V
code 22:   7.788 dBm at 27 C, 1.2 V
code 23:   7.982 dBm at 27 C, 1.2 V
code 24:   8.242 dBm at 27 C, 1.2 V
code 25:   8.516 dBm at 27 C, 1.2 V
code 26:   8.797 dBm at 27 C, 1.2 V
code 27:   9.086 dBm at 27 C, 1.2 V
code 28:   9.378 dBm at 27 C, 1.2 V
code 29:   9.679 dBm at 27 C, 1.2 V
code 30:   9.973 dBm at 27 C, 1.2 V
code 31:  10.203 dBm at 27 C, 1.2 V
code 31 held:   5.708 dBm at 85 C, 1.08 V
== ff_hot
code  0:   0.637 dBm at 27 C, 1.2 V
code  1:   2.438 dBm at 27 C, 1.2 V
code  2:   3.648 dBm at 27 C, 1.2 V
code  3:   4.482 dBm at 27 C, 1.2 V
code  4:   4.989 dBm at 27 C, 1.2 V
code  5:   5.274 dBm at 27 C, 1.2 V
code  6:   5.422 dBm at 27 C, 1.2 V
code  7:   5.500 dBm at 27 C, 1.2 V
code  8:   5.529 dBm at 27 C, 1.2 V
code  9:   5.529 dBm at 27 C, 1.2 V
code 10:   5.513 dBm at 27 C, 1.2 V
code 11:   5.471 dBm at 27 C, 1.2 V
code 12:   5.440 dBm at 27 C, 1.2 V
code 13:   5.422 dBm at 27 C, 1.2 V
code 14:   5.358 dBm at 27 C, 1.2 V
code 15:   5.319 dBm at 27 C, 1.2 V
code 16:   5.279 dBm at 27 C, 1.2 V
code 17:   5.237 dBm at 27 C, 1.2 V
code 18:   5.214 dBm at 27 C, 1.2 V
code 19:   5.147 dBm at 27 C, 1.2 V
code 20:   5.108 dBm at 27 C, 1.2 V
code 21:   5.075 dBm at 27 C, 1.2 V
code 22:   5.037 dBm at 27 C, 1.2 V
code 23:   5.000 dBm at 27 C, 1.2 V
code 24:   4.972 dBm at 27 C, 1.2 V
code 25:   4.920 dBm at 27 C, 1.2 V
code 26:   4.892 dBm at 27 C, 1.2 V
code 27:   4.846 dBm at 27 C, 1.2 V
code 28:   4.798 dBm at 27 C, 1.2 V
code 29:   4.733 dBm at 27 C, 1.2 V
code 30:   4.693 dBm at 27 C, 1.2 V
code 31:   4.650 dBm at 27 C, 1.2 V
code  9 held:   3.868 dBm at 85 C, 1.32 V
```

## MD 1:1 with M3, candidate

```
model tt: best_code=26, iip3_trim_point_dbm=7.8672, iip3_code0_trim_point_dbm=1.0325, iip3_dbm=7.8672
model ss_hot: best_code=5, iip3_trim_point_dbm=8.7634, iip3_code0_trim_point_dbm=1.4253, iip3_dbm=4.1485
model ff_hot: best_code=19, iip3_trim_point_dbm=5.542, iip3_code0_trim_point_dbm=0.6374, iip3_dbm=3.857
Not a sign-off. Schematic of lna_core; runs in <scratch>/model_sch/spec
== tt
code  0:   1.033 dBm at 27 C, 1.2 V
code  1:   2.246 dBm at 27 C, 1.2 V
code  2:   3.248 dBm at 27 C, 1.2 V
code  3:   4.147 dBm at 27 C, 1.2 V
code  4:   4.955 dBm at 27 C, 1.2 V
code  5:   5.668 dBm at 27 C, 1.2 V
code  6:   6.272 dBm at 27 C, 1.2 V
code  7:   6.776 dBm at 27 C, 1.2 V
code  8:   7.158 dBm at 27 C, 1.2 V
code  9:   7.432 dBm at 27 C, 1.2 V
code 10:   7.586 dBm at 27 C, 1.2 V
code 11:   7.677 dBm at 27 C, 1.2 V
code 12:   7.729 dBm at 27 C, 1.2 V
code 13:   7.773 dBm at 27 C, 1.2 V
code 14:   7.782 dBm at 27 C, 1.2 V
code 15:   7.780 dBm at 27 C, 1.2 V
code 16:   7.770 dBm at 27 C, 1.2 V
code 17:   7.762 dBm at 27 C, 1.2 V
code 18:   7.797 dBm at 27 C, 1.2 V
code 19:   7.766 dBm at 27 C, 1.2 V
code 20:   7.771 dBm at 27 C, 1.2 V
code 21:   7.774 dBm at 27 C, 1.2 V
code 22:   7.781 dBm at 27 C, 1.2 V
code 23:   7.787 dBm at 27 C, 1.2 V
code 24:   7.793 dBm at 27 C, 1.2 V
code 25:   7.853 dBm at 27 C, 1.2 V
code 26:   7.867 dBm at 27 C, 1.2 V
code 27:   7.810 dBm at 27 C, 1.2 V
code 28:   7.824 dBm at 27 C, 1.2 V
code 29:   7.840 dBm at 27 C, 1.2 V
code 30:   7.852 dBm at 27 C, 1.2 V
code 31:   7.863 dBm at 27 C, 1.2 V
code 26 held:   7.867 dBm at 27 C, 1.2 V
== ss_hot
code  0:   1.425 dBm at 27 C, 1.2 V
code  1:   3.294 dBm at 27 C, 1.2 V
code  2:   5.005 dBm at 27 C, 1.2 V
code  3:   6.690 dBm at 27 C, 1.2 V
code  4:   8.112 dBm at 27 C, 1.2 V
code  5:   8.763 dBm at 27 C, 1.2 V
code  6:   8.746 dBm at 27 C, 1.2 V
code  7:   8.191 dBm at 27 C, 1.2 V
code  8:   7.666 dBm at 27 C, 1.2 V
code  9:   7.190 dBm at 27 C, 1.2 V
code 10:   6.813 dBm at 27 C, 1.2 V
code 11:   6.538 dBm at 27 C, 1.2 V
code 12:   6.310 dBm at 27 C, 1.2 V
code 13:   6.131 dBm at 27 C, 1.2 V
code 14:   5.996 dBm at 27 C, 1.2 V
code 15:   5.913 dBm at 27 C, 1.2 V
code 16:   5.824 dBm at 27 C, 1.2 V
code 17:   5.773 dBm at 27 C, 1.2 V
code 18:   5.742 dBm at 27 C, 1.2 V
code 19:   5.729 dBm at 27 C, 1.2 V
code 20:   5.721 dBm at 27 C, 1.2 V
code 21:   5.732 dBm at 27 C, 1.2 V
code 22:   5.781 dBm at 27 C, 1.2 V
code 23:   5.785 dBm at 27 C, 1.2 V
code 24:   5.827 dBm at 27 C, 1.2 V
code 25:   5.880 dBm at 27 C, 1.2 V
code 26:   5.937 dBm at 27 C, 1.2 V
code 27:   6.008 dBm at 27 C, 1.2 V
code 28:   6.077 dBm at 27 C, 1.2 V
code 29:   6.155 dBm at 27 C, 1.2 V
code 30:   6.234 dBm at 27 C, 1.2 V
code 31:   6.345 dBm at 27 C, 1.2 V
code  5 held:   4.149 dBm at 85 C, 1.08 V
== ff_hot
code  0:   0.637 dBm at 27 C, 1.2 V
code  1:   1.649 dBm at 27 C, 1.2 V
code  2:   2.433 dBm at 27 C, 1.2 V
code  3:   3.093 dBm at 27 C, 1.2 V
code  4:   3.647 dBm at 27 C, 1.2 V
code  5:   4.107 dBm at 27 C, 1.2 V
code  6:   4.481 dBm at 27 C, 1.2 V
code  7:   4.770 dBm at 27 C, 1.2 V
code  8:   4.987 dBm at 27 C, 1.2 V
code  9:   5.146 dBm at 27 C, 1.2 V
code 10:   5.272 dBm at 27 C, 1.2 V
code 11:   5.361 dBm at 27 C, 1.2 V
code 12:   5.422 dBm at 27 C, 1.2 V
code 13:   5.466 dBm at 27 C, 1.2 V
code 14:   5.500 dBm at 27 C, 1.2 V
code 15:   5.518 dBm at 27 C, 1.2 V
code 16:   5.529 dBm at 27 C, 1.2 V
code 17:   5.533 dBm at 27 C, 1.2 V
code 18:   5.529 dBm at 27 C, 1.2 V
code 19:   5.542 dBm at 27 C, 1.2 V
code 20:   5.513 dBm at 27 C, 1.2 V
code 21:   5.484 dBm at 27 C, 1.2 V
code 22:   5.472 dBm at 27 C, 1.2 V
code 23:   5.456 dBm at 27 C, 1.2 V
code 24:   5.441 dBm at 27 C, 1.2 V
code 25:   5.423 dBm at 27 C, 1.2 V
code 26:   5.423 dBm at 27 C, 1.2 V
code 27:   5.377 dBm at 27 C, 1.2 V
code 28:   5.359 dBm at 27 C, 1.2 V
code 29:   5.340 dBm at 27 C, 1.2 V
code 30:   5.321 dBm at 27 C, 1.2 V
code 31:   5.301 dBm at 27 C, 1.2 V
code 19 held:   3.857 dBm at 85 C, 1.32 V
```

On the schematic the 1:1 candidate moves the slow point's local null from code 3 to code
5, two codes wide (codes 5 and 6 within 0.02 dB), and the fast point's best code from 9
to 19. The typical curve is flat within about 0.3 dB from code 10 to 31 at either ratio,
so its best code must be judged on the extracted core.
