# Ideal stage's mu from 10 to 40 GHz, three cores

The packaged stage bench prints mu_stage_ideal_min, the least mu of M1's stage on ideal
50 ohm ports from 10 to 40 GHz, which no row judges. It was run at tt, full mode, by
`signoff sim signoff/lna.toml package_stage --corner tt -j 1` on three states of the
project, the last two in scratch copies shown as <scratch>.

| Core | Cex | mu_stage_min (board ground) | mu_stage_chip_min | mu_stage_ideal_min |
|---|---|---|---|---|
| M3 96 um, MD 80 um (main before the low-power work) | 11 um | 0.9005 | 1.0247 | 1.0032 |
| M3 144 um, MD 120 um, signal path shifted 16.2 um | 11 um | 0.8993 | 1.0249 | -0.9540 |
| M3 192 um, MD 128 um, the design but Cex | 11 um | 0.8979 | 1.0252 | -0.9836 |

The design, with Cex at 7 um, reads -0.9965 at tt (runs/signoff_lna_extracted.md's run,
package_stage post log). The gate port's reflection reaches 1.03 near 40 GHz. The wider M3
and the shifted signal path came together in the second core, so which of the two sets the
figure was not run apart (design note 34).
