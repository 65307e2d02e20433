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

The ideal ac bench with the same circuit and the default Lg, made by `signoff sim signoff/lna.toml ac --corner tt --out build/signoff/ac_after_tt -j 1`:

```
ac tt: idd_off=5.0004e-05, v_iref_off=0.40453, v_g1_off=1.0805e-07, v_g3_off=6.75e-08, idd_on=0.0067662..0.0070204, v_iref_on=0.40453, v_g1_on=0.86196..0.86196, v_g3_on=2.6193e-06..0.42271, v_x_on=0.63209..0.63353, s21_min_db=13.206, s11_max_db=-21.258, nf_max_db=2.5746, mu_amplifier_min=1.0264, mu_stage_min=1.0244, mu_min=1.0244, s21_2402_db=13.301, s21_2480_db=13.206, s22_max_db=-11.827, s12_max_db=-36.551
row s21, met: 13.2063 dB (at least 10) at tt
row nf, met: 2.5746 dB (at most 4.5) at tt
row s11, met: -21.2581 dB (at most -8) at tt
row stability, met: 1.0244 (at least 1) at tt
row nf_stretch, met: 2.5746 dB (at most 3) at tt
Not a sign-off. Configured netlists; runs in build/signoff/ac_after_tt/spec
rc=0
```
