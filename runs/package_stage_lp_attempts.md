# M1's stage on the package in low-power receive: three attempts

Row lp_package_mu_stage (M1's stage on bond wires, ports on the board ground, 0.1 to
10 GHz, lp = 1) reads 0.8898 at ff_cold and 0.9243 at tt on the present extracted core
(runs/signoff_lna_extracted.md). The three changes below are the ones that moved the same
loop in the full mode (runs/package_stage_attempts.md), run again in the low-power mode on
the present core, each in a scratch copy of the project shown as <scratch>. None of them is
in the design.

## 1. Ground bond inductance swept

The design as committed, with the chip ground's bond inductance swept from the package
model's 0.3 nH down to a sixth of it: `signoff sim signoff/lna.toml package_stage
--corner ff_cold --at lp=1 --at lbond_gnd=0.3n,0.15n,0.1n,0.05n -j 4`.

```
package_stage ff_cold lbond_gnd=0.3n lp=1.0: mu_stage_min=0.8898, mu_stage_chip_min=1.0147, mu_stage_ideal_min=-0.9971
package_stage ff_cold lbond_gnd=0.15n lp=1.0: mu_stage_min=0.9545, mu_stage_chip_min=1.0147, mu_stage_ideal_min=-0.9971
package_stage ff_cold lbond_gnd=0.1n lp=1.0: mu_stage_min=0.978, mu_stage_chip_min=1.0147, mu_stage_ideal_min=-0.9971
package_stage ff_cold lbond_gnd=0.05n lp=1.0: mu_stage_min=1.0006, mu_stage_chip_min=1.0147, mu_stage_ideal_min=-0.9971
```

Only a sixth of the ground inductance (0.05 nH, six parallel bonds or a downbond) meets
the row, by 0.0006. The package model's two ground pads give 0.15 nH together.

## 2. 23 ohm of rsil between VCAS and Ccas

cells/lna.sp with Ccas reaching VCAS through an rsil of w = 1 um, l = 2 um (about 23 ohm),
`signoff sim signoff/lna.toml package_stage package --corner tt,ff_cold --at lp=1 -j 2`.

```
package tt lp=1.0: s21_min_db=7.8354, s11_max_db=-10.315, nf_max_db=3.0744, s21_2402_db=8.0585, s21_2480_db=7.8354, s22_max_db=-18.616, s12_max_db=-22.869, mu_amplifier_min=1.0229, z_supply_peak_ohm=5.7189, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=2.4839, z_tank_max_ohm=0.6458
package ff_cold lp=1.0: s21_min_db=9.3543, s11_max_db=-10.323, nf_max_db=2.5407, s21_2402_db=9.3543, s21_2480_db=9.3806, s22_max_db=-13.386, s12_max_db=-24.479, mu_amplifier_min=1.0324, z_supply_peak_ohm=7.8267, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=1.8609, z_tank_max_ohm=0.7143
package_stage tt lp=1.0: mu_stage_min=1.0864, mu_stage_chip_min=1.1139, mu_stage_ideal_min=-0.2982
package_stage ff_cold lp=1.0: mu_stage_min=1.0978, mu_stage_chip_min=1.1241, mu_stage_ideal_min=0.2789
```

## 3. 8 ohm of rsil between VCAS and Ccas

As attempt 2 with w = 2 um, l = 1 um (about 8 ohm).

```
package tt lp=1.0: s21_min_db=9.0676, s11_max_db=-10.873, nf_max_db=2.9665, s21_2402_db=9.0834, s21_2480_db=9.0676, s22_max_db=-13.203, s12_max_db=-27.585, mu_amplifier_min=1.0331, z_supply_peak_ohm=5.7201, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=2.4868, z_tank_max_ohm=0.6429
package ff_cold lp=1.0: s21_min_db=10.033, s11_max_db=-11.072, nf_max_db=2.4836, s21_2402_db=10.033, s21_2480_db=10.268, s22_max_db=-10.315, s12_max_db=-28.824, mu_amplifier_min=1.0391, z_supply_peak_ohm=7.8292, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=1.8627, z_tank_max_ohm=0.7103
package_stage tt lp=1.0: mu_stage_min=1.0845, mu_stage_chip_min=1.1606, mu_stage_ideal_min=0.1578
package_stage ff_cold lp=1.0: mu_stage_min=1.0073, mu_stage_chip_min=1.1181, mu_stage_ideal_min=0.2425
```

## 4. The 8 ohm rsil in the full mode

The resistor of attempt 3 is a device in the stage, so it sits in the full mode too. The
same copy, `signoff sim signoff/lna.toml package_stage --corner tt,ff_cold,ss_hot,ff_hot,ss_cold
--at lp=0 -j 3` and `signoff sim signoff/lna.toml trim --corner tt --at lp=0 -j 1`:

```
package_stage tt lp=0.0: mu_stage_min=0.9918, mu_stage_chip_min=1.1098, mu_stage_ideal_min=-0.889
package_stage ff_cold lp=0.0: mu_stage_min=0.9353, mu_stage_chip_min=1.0858, mu_stage_ideal_min=-0.9747
package_stage ss_hot lp=0.0: mu_stage_min=1.0437, mu_stage_chip_min=1.1241, mu_stage_ideal_min=-0.7303
package_stage ff_hot lp=0.0: mu_stage_min=1.0058, mu_stage_chip_min=1.0886, mu_stage_ideal_min=-0.7377
package_stage ss_cold lp=0.0: mu_stage_min=0.9577, mu_stage_chip_min=1.0991, mu_stage_ideal_min=-0.9335
trim tt lp=0.0: step_check_db=-0.0129, runs=16, model_best_code=11, best_code=13, iip3_dbm=6.4257, iip3_code0_dbm=0.1079, boost_db=6.3177, model_err_best_db=-0.7314
```

In the full mode the 8 ohm rsil leaves package_mu_stage unmet at tt, ff_cold and ss_cold
(0.9353 at ff_cold) and takes the trim boost at tt from 11.94 to 6.32 dB, 0.32 dB over the
specification's 6 dB, with the trimmed IIP3 from +13.22 to +6.43 dBm. In the low-power mode
the 23 ohm rsil costs 1.68 dB of packaged S21 at tt (7.84 dB, under the mode's 8 dB) and
the 8 ohm one 0.44 dB. No change here meets the low-power row without losing the full
mode's trim, so the row stays open.
