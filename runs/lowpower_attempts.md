# Low-power receive: gain at ss_hot against power at tt

The mode must draw at most 3.0 mW at tt and give S21 of at least 8 dB at every corner.
Each line below is one change, run with `signoff sim signoff/lna.toml ac package power
--corner tt,ss_hot --at lp=1` (ac alone where no package figure is given) in a scratch copy
of the project, shown as <scratch>. The worst of the band and of codes 0, 16 and 31.

| Design state | Change | View | S21 tt | S21 ss_hot | S11 worst | Power tt, LP code 12 |
|---|---|---|---|---|---|---|
| M3 96 um, Cex 11 um | IREF at 15 uA (density, 0.3) | extracted | 9.58 dB | 8.15 dB (8.30 packaged) | -17.3 dB | 3.15 mW estimated |
| M3 96 um, Cex 11 um | slice 3 of 10 | schematic | 8.26 dB | 7.43 dB | -13.4 dB | 2.92 mW at code 31 |
| M3 96 um, Cex 11 um | slice 3 of 10, cascode slice 2x | schematic | 8.44 dB | 7.49 dB | -13.4 dB | 3.02 mW |
| M3 96 um, Cex 11 um | slice 3 of 10, cascode slice 4x | schematic | 8.47 dB | 7.51 dB | -13.4 dB | 3.09 mW |
| M3 96 um, Cex 11 um | slice 7 of 25, cascode slice 2x | schematic | 8.13 dB | 7.21 dB | -13.2 dB | 2.84 mW |
| M3 96 um, Cex 11 um | slice 3 of 10, cascode 2x, Lg 11.3 nH | schematic | 8.48 dB | 7.51 dB | -16.2 dB | not run |
| M3 144 um, Cex 11 um | slice 3 of 10, cascode 2x | extracted | 8.66 dB | 7.06 dB (7.30 packaged) | -11.0 dB | 3.03 mW |
| M3 144 um, Cex 10 um | same | extracted | 9.18 dB | 7.71 dB | -15.5 dB | not run |
| M3 144 um, Cex 9.5 um | same | extracted | 9.35 dB | 7.98 dB | -14.0 dB | not run |
| M3 144 um, Cex 9 um | same | extracted | 9.46 dB | 8.20 dB | -12.2 dB | not run |
| M3 144 um, Cex 8.5 um | same | extracted | 9.55 dB | 8.38 dB | -10.7 dB | not run |
| M3 192 um, Cex 8 um | slice 4 of 14, cascode 2x | extracted | 9.22 dB | 7.83 dB | -14.6 dB | not run |
| M3 192 um, Cex 7 um | slice 4 of 14, cascode 2x | extracted | 9.39 dB | 8.16 dB | -11.6 dB | see the sign-off |

The S11 column is the worst of tt, ss_hot and ff_hot where ff_hot ran (the rows from Cex
10 um on); ff_hot sets it. The cascode slice costs 36 uA and adds 0.2 dB at tt through
VCAS (design note 33); a larger one adds 0.03 dB more. Lg 11.3 nH moved the input
resonance down without adding gain, because the tilt in the band is the output tank's.
