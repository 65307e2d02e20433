# Packaged bench with a lossy RF bond

The package model counts the RF bond as a lossless 1 nH. To size that assumption, the
packaged bench ran at tt on the extracted core twice: as committed, and in a scratch copy
whose benches/package_model.sp puts 1.5 ohm in series with Lrf (the line
`Lrf rf pad {lbond_rf}` became `Lrf rf rfb {lbond_rf}` and `Rrfb rfb pad 1.5`). Both ran
`signoff sim signoff/lna.toml package --corner tt -j 3`; run folders outside the project
are shown as <scratch>. The printed figures follow.

Lossless bond, as committed:

```
package tt: s21_min_db=13.17, s11_max_db=-18.008, nf_max_db=2.3657, s21_2402_db=13.17, s21_2480_db=13.188, s22_max_db=-11.55, s12_max_db=-35.222, mu_amplifier_min=1.0041, z_supply_peak_ohm=5.6871, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=2.4876, z_tank_max_ohm=0.6408
Not a sign-off. Configured netlists; runs in <scratch>/att_rfbond0/spec
```

1.5 ohm in the bond:

```
package tt: s21_min_db=13.034, s11_max_db=-18.652, nf_max_db=2.4676, s21_2402_db=13.034, s21_2480_db=13.055, s22_max_db=-11.536, s12_max_db=-35.354, mu_amplifier_min=1.0041, z_supply_peak_ohm=5.6872, z_supply_peak_ghz=0.4732, z_supply_2440_ohm=2.4877, z_tank_max_ohm=0.6408
Not a sign-off. Configured netlists; runs in <scratch>/att_rfbond15/spec
```

The bond's 1.5 ohm raises the worst NF in the band by 0.10 dB (2.37 to 2.47 dB) and lowers
the least S21 by 0.14 dB (13.17 to 13.03 dB). The match and the amplifier's mu do not
move.
