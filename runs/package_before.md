# Packaged ac bench before the package repairs

These figures were made by `signoff sim signoff/lna.toml package --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 1 --out build/signoff/package_before`
on the extracted core, in a copy of commit 4bafaf5 with the packaged bench (benches/package.sp
without the Lg override) and its post script added. Lg is 10.9 nH and the supply is decoupled
by the 10 pF alone. Signoff's summary follows.

```
package tt: s21_min_db=8.6283, s11_max_db=-8.9668, nf_max_db=2.5752, mu_amplifier_min=-0.6692, mu_stage_min=-0.114, mu_min=-0.6692, s21_2402_db=8.6283, s21_2480_db=9.421, s22_max_db=-4.8061, s12_max_db=-22.932, mu_stage_ideal_min=1.0033
package ss_hot: s21_min_db=7.8872, s11_max_db=-8.4106, nf_max_db=3.0751, mu_amplifier_min=-0.611, mu_stage_min=-0.1125, mu_min=-0.611, s21_2402_db=7.8872, s21_2480_db=8.4107, s22_max_db=-5.9317, s12_max_db=-23.125, mu_stage_ideal_min=1.0026
package ss_cold: s21_min_db=8.9461, s11_max_db=-8.1872, nf_max_db=2.2731, mu_amplifier_min=-0.612, mu_stage_min=-0.0521, mu_min=-0.612, s21_2402_db=8.9461, s21_2480_db=9.4919, s22_max_db=-5.9501, s12_max_db=-23.814, mu_stage_ideal_min=1.003
package ff_hot: s21_min_db=7.1867, s11_max_db=-9.9792, nf_max_db=2.9023, mu_amplifier_min=-0.7033, mu_stage_min=-0.1315, mu_min=-0.7033, s21_2402_db=7.1867, s21_2480_db=8.3771, s22_max_db=-3.3693, s12_max_db=-22.288, mu_stage_ideal_min=1.0034
package ff_cold: s21_min_db=8.1559, s11_max_db=-9.7245, nf_max_db=2.2372, mu_amplifier_min=-0.7132, mu_stage_min=-0.0653, mu_min=-0.7132, s21_2402_db=8.1559, s21_2480_db=9.3139, s22_max_db=-3.6796, s12_max_db=-23.056, mu_stage_ideal_min=1.0042
row package_s21, missed: 7.1867 dB (at least 10) at ff_hot; 5 values from 7.1867 to 8.9461, 5 outside
row package_nf, met: 3.0751 dB (at most 4.5) at ss_hot; 5 values from 2.2372 to 3.0751
row package_s11, met: -8.1872 dB (at most -8) at ss_cold; 5 values from -9.9792 to -8.1872
row package_mu_amplifier, missed: -0.7132 (at least 1) at ff_cold; 5 values from -0.7132 to -0.611, 5 outside
row package_mu_stage, missed: -0.1315 (at least 1) at ff_hot; 5 values from -0.1315 to -0.0521, 5 outside
Not a sign-off. Configured netlists; runs in build/signoff/package_before/spec
rc=1
```
