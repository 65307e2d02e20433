# Cex against the input match and gain of the wider M3

Each line is one run of `signoff sim signoff/lna.toml ac --corner tt,ss_hot,ff_hot` on the
extracted core in a scratch copy of the project, shown as <scratch>, with XCex of
cells/lna.sp at the size named; the ac bench ran both modes because the low-power rows
exist. The 11 um rows are the same bench at tt and ss_hot before any change
(`signoff sim signoff/lna.toml ac package --corner tt,ss_hot`). S21 is the least and S11
and NF the greatest in the band over codes 0, 16 and 31, in dB.

| Core and low-power slice | Cex | Corner | Mode | S21 | S11 | NF |
|---|---|---|---|---|---|---|
| M3 144 um, MD 104 um, slice 3 of 10 | 11 um | tt | full | 12.387 | -14.313 | 2.641 |
| M3 144 um, MD 104 um, slice 3 of 10 | 11 um | ss_hot | full | 10.449 | -11.759 | 3.207 |
| M3 144 um, MD 104 um, slice 3 of 10 | 11 um | tt | low-power | 8.661 | -13.647 | 3.222 |
| M3 144 um, MD 104 um, slice 3 of 10 | 11 um | ss_hot | low-power | 7.056 | -11.046 | 3.908 |
| M3 144 um, MD 104 um, slice 3 of 10 | 10 um | tt | full | 12.894 | -20.287 | 2.578 |
| M3 144 um, MD 104 um, slice 3 of 10 | 10 um | ss_hot | full | 11.091 | -16.654 | 3.068 |
| M3 144 um, MD 104 um, slice 3 of 10 | 10 um | ff_hot | full | 12.923 | -19.128 | 2.899 |
| M3 144 um, MD 104 um, slice 3 of 10 | 10 um | tt | low-power | 9.183 | -20.056 | 3.118 |
| M3 144 um, MD 104 um, slice 3 of 10 | 10 um | ss_hot | low-power | 7.713 | -15.511 | 3.711 |
| M3 144 um, MD 104 um, slice 3 of 10 | 10 um | ff_hot | low-power | 9.003 | -16.296 | 3.509 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9.5 um | tt | full | 13.105 | -21.164 | 2.558 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9.5 um | ss_hot | full | 11.361 | -20.935 | 3.022 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9.5 um | ff_hot | full | 13.047 | -15.917 | 2.888 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9.5 um | tt | low-power | 9.348 | -18.075 | 3.086 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9.5 um | ss_hot | low-power | 7.980 | -18.155 | 3.645 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9.5 um | ff_hot | low-power | 9.104 | -14.017 | 3.490 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9 um | tt | full | 13.273 | -17.077 | 2.545 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9 um | ss_hot | full | 11.593 | -18.331 | 2.989 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9 um | ff_hot | full | 13.146 | -13.629 | 2.882 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9 um | tt | low-power | 9.463 | -15.210 | 3.065 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9 um | ss_hot | low-power | 8.204 | -15.912 | 3.598 |
| M3 144 um, MD 104 um, slice 3 of 10 | 9 um | ff_hot | low-power | 9.175 | -12.161 | 3.483 |
| M3 144 um, MD 104 um, slice 3 of 10 | 8.5 um | tt | full | 13.382 | -14.386 | 2.538 |
| M3 144 um, MD 104 um, slice 3 of 10 | 8.5 um | ss_hot | full | 11.787 | -15.139 | 2.967 |
| M3 144 um, MD 104 um, slice 3 of 10 | 8.5 um | ff_hot | full | 13.221 | -11.885 | 2.881 |
| M3 144 um, MD 104 um, slice 3 of 10 | 8.5 um | tt | low-power | 9.546 | -12.981 | 3.054 |
| M3 144 um, MD 104 um, slice 3 of 10 | 8.5 um | ss_hot | low-power | 8.383 | -13.581 | 3.569 |
| M3 144 um, MD 104 um, slice 3 of 10 | 8.5 um | ff_hot | low-power | 9.219 | -10.660 | 3.495 |
| M3 192 um, MD 160 um, slice 4 of 14 | 8 um | tt | full | 13.182 | -22.083 | 2.541 |
| M3 192 um, MD 160 um, slice 4 of 14 | 8 um | ss_hot | full | 11.456 | -21.005 | 3.004 |
| M3 192 um, MD 160 um, slice 4 of 14 | 8 um | ff_hot | full | 13.181 | -16.976 | 2.868 |
| M3 192 um, MD 160 um, slice 4 of 14 | 8 um | tt | low-power | 9.216 | -18.153 | 3.116 |
| M3 192 um, MD 160 um, slice 4 of 14 | 8 um | ss_hot | low-power | 7.830 | -17.797 | 3.688 |
| M3 192 um, MD 160 um, slice 4 of 14 | 8 um | ff_hot | low-power | 8.992 | -14.594 | 3.521 |
| M3 192 um, MD 160 um, slice 4 of 14 | 7 um | tt | full | 13.472 | -15.707 | 2.525 |
| M3 192 um, MD 160 um, slice 4 of 14 | 7 um | ss_hot | full | 11.818 | -15.549 | 2.963 |
| M3 192 um, MD 160 um, slice 4 of 14 | 7 um | ff_hot | full | 13.352 | -13.181 | 2.861 |
| M3 192 um, MD 160 um, slice 4 of 14 | 7 um | tt | low-power | 9.392 | -13.838 | 3.091 |
| M3 192 um, MD 160 um, slice 4 of 14 | 7 um | ss_hot | low-power | 8.161 | -13.954 | 3.631 |
| M3 192 um, MD 160 um, slice 4 of 14 | 7 um | ff_hot | low-power | 9.107 | -11.625 | 3.522 |

Cex at 7 um square is the design (design note 31). Against 8 um it gives 0.36 dB more S21
at ss_hot in the full mode and 0.33 dB more in the low-power mode, for 3.8 dB less S11
margin at ff_hot. The runs at 7 and 8 um had MD at 5:6 of M3. The design's MD at 2:3 changes M3's bias per
code; its own figures at Cex 7 um are in the sign-off table (runs/signoff_lna_extracted.md):
S21 11.82 dB at ss_hot and S11 -13.09 dB at ff_hot in the full mode.
