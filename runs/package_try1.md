# Packaged ac bench, first repair at tt

These figures were made by `signoff sim signoff/lna.toml package --corner tt --out build/signoff/package_try1 -j 1`
on the extracted core with 96 pF and 2 ohm across the supply in lna_stage and Lg set to
10.9 nH less the 1 nH bond. M1's stage is still below mu = 1 in the package, so the
repair is incomplete and the other corners were not run.

```
package tt: s21_min_db=12.074, s11_max_db=-16.686, nf_max_db=2.3834, mu_amplifier_min=1.0041, mu_stage_min=0.8057, mu_min=0.8057, s21_2402_db=12.074, s21_2480_db=12.104, s22_max_db=-16.953, s12_max_db=-31.527, mu_stage_ideal_min=1.0033
row package_s21, met: 12.0737 dB (at least 10) at tt
row package_nf, met: 2.3834 dB (at most 4.5) at tt
row package_s11, met: -16.6864 dB (at most -8) at tt
row package_mu_amplifier, met: 1.0041 (at least 1) at tt
row package_mu_stage, missed: 0.8057 (at least 1) at tt
Not a sign-off. Configured netlists; runs in build/signoff/package_try1/spec
rc=1
```
