# M1's stage on the package: repair attempts

Run folders outside the project are shown as <scratch>.

Each attempt below is the packaged bench at tt on the extracted core, run by
`signoff sim signoff/lna.toml package --corner tt -j 1` in a copy of the project with the
change named, on top of the damped supply decoupling (96 pF and 2 ohm) and Lg = 9.9 nH of
runs/package_after.md. Before each attempt M1's stage, ports on the board ground, reads mu
0.806 at 5.96 GHz at tt. None of these changes is in the design.

## 1. Ls on a ground bond of its own

lna_stage gained a port for Ls's return, bonded to the board through its own 0.3 nH and
0.05 ohm in the packaged stage copy.

```
package tt: s21_min_db=12.074, s11_max_db=-16.686, nf_max_db=2.3834, mu_amplifier_min=1.0041, mu_stage_min=0.9747, mu_min=0.9747, s21_2402_db=12.074, s21_2480_db=12.104, s22_max_db=-16.953, s12_max_db=-31.527, mu_stage_ideal_min=1.0033
row package_s21, met: 12.0737 dB (at least 10) at tt
row package_nf, met: 2.3834 dB (at most 4.5) at tt
row package_s11, met: -16.6864 dB (at most -8) at tt
row package_mu_amplifier, met: 1.0041 (at least 1) at tt
row package_mu_stage, missed: 0.9747 (at least 1) at tt
Not a sign-off. Configured netlists; runs in <scratch>/exp_out/spec
```

## 2. Ls, the snubber's capacitor and Ccas on that bond

As attempt 1, with the snubber's 0.15 pF and the 48 pF of Ccas returned to Ls's bond
instead of the chip ground (the sed that made this copy also moved the snubber resistor's
substrate pin to that net).

```
package tt: s21_min_db=12.074, s11_max_db=-16.686, nf_max_db=2.3834, mu_amplifier_min=1.0041, mu_stage_min=0.7024, mu_min=0.7024, s21_2402_db=12.074, s21_2480_db=12.104, s22_max_db=-16.953, s12_max_db=-31.527, mu_stage_ideal_min=1.0033
row package_s21, met: 12.0737 dB (at least 10) at tt
row package_nf, met: 2.3834 dB (at most 4.5) at tt
row package_s11, met: -16.6864 dB (at most -8) at tt
row package_mu_amplifier, met: 1.0041 (at least 1) at tt
row package_mu_stage, missed: 0.7024 (at least 1) at tt
Not a sign-off. Configured netlists; runs in <scratch>/exp_out2/spec
```

## 3. A series rsil between VCAS and Ccas

Ls and every return as in the design; Ccas reaches VCAS through an rsil, so M2's gate sees
a damped capacitor. The resistances are estimated from the snubber's 100 ohm over 14
squares: w = 4 um, l = 3 um about 5 ohm; w = 2 um, l = 4.5 um about 16 ohm; w = 1 um,
l = 6 um about 43 ohm.

### About 5 ohm

```
package tt: s21_min_db=11.702, s11_max_db=-14.9, nf_max_db=2.4026, mu_amplifier_min=1.0353, mu_stage_min=0.9367, mu_min=0.9367, s21_2402_db=11.766, s21_2480_db=11.702, s22_max_db=-20.27, s12_max_db=-29.187, mu_stage_ideal_min=1.0655
row package_s21, met: 11.7022 dB (at least 10) at tt
row package_nf, met: 2.4026 dB (at most 4.5) at tt
row package_s11, met: -14.9005 dB (at most -8) at tt
row package_mu_amplifier, met: 1.0353 (at least 1) at tt
row package_mu_stage, missed: 0.9367 (at least 1) at tt
Not a sign-off. Configured netlists; runs in out/spec
```

### About 16 ohm

```
package tt: s21_min_db=10.935, s11_max_db=-13.099, nf_max_db=2.4325, mu_amplifier_min=1.0264, mu_stage_min=1.085, mu_min=1.0264, s21_2402_db=11.13, s21_2480_db=10.935, s22_max_db=-19.723, s12_max_db=-26.174, mu_stage_ideal_min=1.0586
row package_s21, met: 10.9347 dB (at least 10) at tt
row package_nf, met: 2.4325 dB (at most 4.5) at tt
row package_s11, met: -13.0991 dB (at most -8) at tt
row package_mu_amplifier, met: 1.0264 (at least 1) at tt
row package_mu_stage, met: 1.085 (at least 1) at tt
Not a sign-off. Configured netlists; runs in out/spec
```

### About 43 ohm

```
package tt: s21_min_db=9.5435, s11_max_db=-11.574, nf_max_db=2.4719, mu_amplifier_min=1.0188, mu_stage_min=1.0221, mu_min=1.0188, s21_2402_db=9.8493, s21_2480_db=9.5435, s22_max_db=-14.944, s12_max_db=-23.169, mu_stage_ideal_min=1.0452
row package_s21, missed: 9.5435 dB (at least 10) at tt
row package_nf, met: 2.4719 dB (at most 4.5) at tt
row package_s11, met: -11.5739 dB (at most -8) at tt
row package_mu_amplifier, met: 1.0188 (at least 1) at tt
row package_mu_stage, met: 1.0221 (at least 1) at tt
Not a sign-off. Configured netlists; runs in out/spec
```

### About 11 ohm (w = 3 um, l = 4.5 um), at tt and ss_hot

Run with `--corner tt,ss_hot -j 2`.

```
package tt: s21_min_db=11.342, s11_max_db=-13.902, nf_max_db=2.4174, mu_amplifier_min=1.0309, mu_stage_min=1.044, mu_min=1.0309, s21_2402_db=11.474, s21_2480_db=11.342, s22_max_db=-21.553, s12_max_db=-27.569, mu_stage_ideal_min=1.0637
package ss_hot: s21_min_db=9.0414, s11_max_db=-12.231, nf_max_db=2.9531, mu_amplifier_min=1.0231, mu_stage_min=1.111, mu_min=1.0231, s21_2402_db=9.2871, s21_2480_db=9.0414, s22_max_db=-18.437, s12_max_db=-26.138, mu_stage_ideal_min=1.0546
row package_s21, missed: 9.0414 dB (at least 10) at ss_hot; 2 values from 9.0414 to 11.342, 1 outside
row package_nf, met: 2.9531 dB (at most 4.5) at ss_hot; 2 values from 2.4174 to 2.9531
row package_s11, met: -12.2308 dB (at most -8) at ss_hot; 2 values from -13.902 to -12.231
row package_mu_amplifier, met: 1.0231 (at least 1) at ss_hot; 2 values from 1.0231 to 1.0309
row package_mu_stage, met: 1.044 (at least 1) at tt; 2 values from 1.044 to 1.111
Not a sign-off. Configured netlists; runs in out/spec
```

The resistor at M2's gate lifts the stage's mu past 1 from about 16 ohm, but it costs S21:
0.7 dB at 11 ohm, 1.1 dB at 16 ohm and 2.5 dB at 43 ohm at tt. At 11 ohm the slow, hot
corner reads 9.04 dB, below the 10 dB of the packaged S21 row, where it has 0.01 dB to
spare without the resistor. The repair therefore needs the gain back, for example Lg
and the tap retuned for the package, before the resistor can go in.


## After the return repair, on the design as signed off

Each attempt below starts from the design of runs/package_return.md (Ld on the undamped
96 pF, the damping rsil in the VDD feed, the chip ground on two pads of 0.3 nH, M2 1536 um,
no gate resistor) and makes the one change named, in a copy of the project, on the
extracted core. The command of each run is given with it. As designed, M1's stage with its
ports on the board ground reads 0.8995 at tt, 0.9230 at ss_hot and 0.8679 at ff_cold, and
packaged S21 at ss_hot is 11.342 dB. The drawn core then had MD 1:1 of M3, and its transistor
trim at tt gave code 13, +16.74 dBm and a boost of 14.85 dB; MD changes no figure of the
packaged benches. Only the figures that the attempt moves are kept
below; the full summaries are in the bench logs of each run.

### The chip ground on one pad (0.3 nH), as before the repair

`signoff sim signoff/lna.toml package package_stage --corner tt,ss_hot,ff_cold -j 3`

```
package tt: s21_min_db=13.147, s11_max_db=-19.715, mu_amplifier_min=1.0041, z_supply_peak_ohm=6.1299
package ss_hot: s21_min_db=11.292, s11_max_db=-18.282, mu_amplifier_min=1.0034, z_supply_peak_ohm=5.1461
package ff_cold: s21_min_db=14.161, s11_max_db=-17.254, mu_amplifier_min=1.0053, z_supply_peak_ohm=8.3177
package_stage tt: mu_stage_min=0.7955, mu_stage_chip_min=1.0247
package_stage ss_hot: mu_stage_min=0.829, mu_stage_chip_min=1.0261
package_stage ff_cold: mu_stage_min=0.7564, mu_stage_chip_min=1.0149
```

### Ccas on a ground pad and bond of its own (0.3 nH to the board), alone

`signoff sim signoff/lna.toml package package_stage --corner tt,ss_hot,ff_cold -j 3`

```
package tt: s21_min_db=13.127, s11_max_db=-22.56, mu_amplifier_min=0.7397, z_supply_peak_ohm=5.6873
package ss_hot: s21_min_db=11.284, s11_max_db=-18.777, mu_amplifier_min=0.8161, z_supply_peak_ohm=4.8472
package ff_cold: s21_min_db=14.454, s11_max_db=-19.107, mu_amplifier_min=0.5631, z_supply_peak_ohm=7.7319
package_stage tt: mu_stage_min=0.8565, mu_stage_chip_min=0.8809
package_stage ss_hot: mu_stage_min=0.8305, mu_stage_chip_min=0.8542
package_stage ff_cold: mu_stage_min=0.8621, mu_stage_chip_min=0.8856
```

### 23 ohm of rsil (w = 1 um, l = 2 um) between VCAS and Ccas

`signoff sim signoff/lna.toml package package_stage --corner tt,ss_hot,ff_cold -j 3`

```
package tt: s21_min_db=11.702, s11_max_db=-14.004, mu_amplifier_min=1.0251, z_supply_peak_ohm=5.6838
package ss_hot: s21_min_db=9.4971, s11_max_db=-12.559, mu_amplifier_min=1.0186, z_supply_peak_ohm=4.8423
package ff_cold: s21_min_db=13.315, s11_max_db=-14.026, mu_amplifier_min=1.035, z_supply_peak_ohm=7.7329
package_stage tt: mu_stage_min=1.1013, mu_stage_chip_min=1.1529
package_stage ss_hot: mu_stage_min=1.1001, mu_stage_chip_min=1.1472
package_stage ff_cold: mu_stage_min=1.1121, mu_stage_chip_min=1.1558
```

### 8 ohm of rsil (w = 2 um, l = 1 um) between VCAS and Ccas

`signoff sim signoff/lna.toml package package_stage --corner tt,ss_hot,ff_cold -j 3`

```
package tt: s21_min_db=12.703, s11_max_db=-16.134, mu_amplifier_min=1.0351, z_supply_peak_ohm=5.6857
package ss_hot: s21_min_db=10.722, s11_max_db=-15.012, mu_amplifier_min=1.0285, z_supply_peak_ohm=4.8431
package ff_cold: s21_min_db=13.902, s11_max_db=-15.03, mu_amplifier_min=1.0407, z_supply_peak_ohm=7.7363
package_stage tt: mu_stage_min=1.0349, mu_stage_chip_min=1.156
package_stage ss_hot: mu_stage_min=1.0905, mu_stage_chip_min=1.158
package_stage ff_cold: mu_stage_min=0.9722, mu_stage_chip_min=1.1164
```

### Ccas on its own pad and the 23 ohm rsil together

`signoff sim signoff/lna.toml package package_stage --corner tt,ss_hot,ff_cold -j 3`

```
package tt: s21_min_db=10.996, s11_max_db=-17.26, mu_amplifier_min=1.013, z_supply_peak_ohm=5.6851
package ss_hot: s21_min_db=8.8517, s11_max_db=-13.201, mu_amplifier_min=1.0103, z_supply_peak_ohm=4.8466
package ff_cold: s21_min_db=12.684, s11_max_db=-19.516, mu_amplifier_min=1.0171, z_supply_peak_ohm=7.728
package_stage tt: mu_stage_min=1.1105, mu_stage_chip_min=1.1541
package_stage ss_hot: mu_stage_min=1.1106, mu_stage_chip_min=1.1515
package_stage ff_cold: mu_stage_min=1.1185, mu_stage_chip_min=1.1569
```

### Ls on one of the two pads alone, every other return on the other

`signoff sim signoff/lna.toml package package_stage --corner tt,ss_hot,ff_cold -j 3`

```
package tt: s21_min_db=12.253, s11_max_db=-15.696, mu_amplifier_min=1.0041, z_supply_peak_ohm=6.336
package ss_hot: s21_min_db=10.641, s11_max_db=-19.221, mu_amplifier_min=1.0033, z_supply_peak_ohm=5.2318
package ff_cold: s21_min_db=13.042, s11_max_db=-12.949, mu_amplifier_min=1.0052, z_supply_peak_ohm=8.8597
package_stage tt: mu_stage_min=0.9632, mu_stage_chip_min=1.0244
package_stage ss_hot: mu_stage_min=0.9982, mu_stage_chip_min=1.0257
package_stage ff_cold: mu_stage_min=0.9184, mu_stage_chip_min=1.0147
```

### The 23 ohm gate rsil: transistor trim at tt

`signoff sim signoff/lna.toml trim --corner tt -j 3`

```
trim tt: best_code=31, best_code=31, iip3_dbm=2.6587, iip3_code0_dbm=-0.4514, boost_db=3.1102
```

### Ground bond inductance swept, design as committed

The chip ground's bond inductance was swept by the packaged stage bench's own parameter
(each of the two ground bonds at the value given, so the pair gives half of it), on the
design with the narrowed DAC reference, at the worst corner.

`signoff sim signoff/lna.toml package_stage --corner ff_cold --at lbond_gnd=0.3n,0.15n,0.1n,0.05n -j 4`

```
package_stage ff_cold lbond_gnd=0.3n: mu_stage_min=0.8684, mu_stage_chip_min=1.0149, mu_stage_ideal_min=1.004
package_stage ff_cold lbond_gnd=0.15n: mu_stage_min=0.9426, mu_stage_chip_min=1.0149, mu_stage_ideal_min=1.004
package_stage ff_cold lbond_gnd=0.1n: mu_stage_min=0.9695, mu_stage_chip_min=1.0149, mu_stage_ideal_min=1.004
package_stage ff_cold lbond_gnd=0.05n: mu_stage_min=0.9954, mu_stage_chip_min=1.0149, mu_stage_ideal_min=1.004
```

Even 25 pH of ground, the equivalent of twelve bonds in parallel, leaves the stage on the
board ground below mu = 1, so more ground pads cannot close the row alone. The stage's own
margin without any package is 0.004 (mu_stage_ideal_min), which leaves the ground bond no
room.
