# Decoupling decade slip on the packaged bench

Made by `signoff sim signoff/lna.toml package --corner tt,ff_cold -j 2` in a copy of the project with tests/faults/decoupling_decade_slip.patch applied, extracted core. The amplifier's mu goes negative at both corners, so row package_mu_amplifier fails, which the fault's entry names.

```
package tt: s21_min_db=11.626, s11_max_db=-18.261, nf_max_db=2.3796, mu_amplifier_min=-0.5399, mu_stage_min=0.7064, mu_min=-0.5399, s21_2402_db=11.626, s21_2480_db=11.937, s22_max_db=-9.8967, s12_max_db=-27.425, mu_stage_ideal_min=1.0033
package ff_cold: s21_min_db=12.348, s11_max_db=-20.155, nf_max_db=2.0383, mu_amplifier_min=-0.7366, mu_stage_min=0.5694, mu_min=-0.7366, s21_2402_db=12.348, s21_2480_db=12.933, s22_max_db=-7.3603, s12_max_db=-27.551, mu_stage_ideal_min=1.0042
row package_s21, met: 11.6259 dB (at least 10) at tt; 2 values from 11.626 to 12.348
row package_nf, met: 2.3796 dB (at most 4.5) at tt; 2 values from 2.0383 to 2.3796
row package_s11, met: -18.2605 dB (at most -8) at tt; 2 values from -20.155 to -18.261
row package_mu_amplifier, missed: -0.7366 (at least 1) at ff_cold; 2 values from -0.7366 to -0.5399, 2 outside
row package_mu_stage, missed: 0.5694 (at least 1) at ff_cold; 2 values from 0.5694 to 0.7064, 2 outside
Not a sign-off. Configured netlists; runs in out/spec
```
