# Exploration runs before the cells were written

These runs sized the signal path at tt, 27 C, 1.2 V. They used scratch decks with ideal
bias sources (VB1 or a mirror from an ideal IREF, an ideal VCAS, an ideal VB3 or DAC
current), ideal Cin, Cc and Cex, and the same sg13_lv devices and Q = 10 inductors as the
cells. The decks themselves were not kept: the cells and benches in this repository
replace them. Each run matched the input (S11 null at 2.44 GHz by Lg and Ls), tuned Ld for
the largest S21 and then ran the two-tone transient (2.44 and 2.48 GHz, -25 dBm each, 25 ns
window) at several M3 biases. IIP3 is the lower side. Boost is best IIP3 less the IIP3
with M3 off.

## 1. Plan-like first cut

M1 32 um, L = 0.13 um, 3.4 mA; M2 64 um; VCAS 1.0 V (X = 0.29 V); Cex 0.45 pF.

| Case | IIP3, M3 off | Best IIP3 | Boost |
|---|---|---|---|
| M3 24 um | +0.3 dBm | +1.4 dBm | 1.1 dB |
| M3 96 um | +0.4 dBm | +2.6 dBm | 2.2 dB |
| M3 96 um, VDD 1.6 V, VCAS 1.3 V | +4.6 dBm | +8.2 dBm | 3.6 dB |
| M1 replaced by a linear transconductor | +6.7 dBm | | |
| Cascode replaced by an ideal one (X held, current copied to D) | +2.2 dBm | +15.0 dBm | 12.8 dB |

The phasor of the IM3 that M3 adds pointed about 140 degrees away from the code-0 IM3,
not 180, so at most about 4 dB could cancel.

## 2. Longer M1, wider cascode

Mirror bias from an ideal 50 uA, VCAS 1.1 V ideal, Cex 0.3 pF, M3 96 um.

| M1 | M2 | Cc | IIP3, M3 off | Best IIP3 | Boost |
|---|---|---|---|---|---|
| 48 um, 0.13 um | 512 um | 0.5 pF | +1.5 dBm | +5.2 dBm | 3.7 dB |
| 48 um, 0.2 um | 512 um | 0.5 pF | +2.4 dBm | +8.8 dBm | 6.3 dB |
| 40 um, 0.2 um | 512 um | 0.5 pF | +2.4 dBm | +11.9 dBm | 9.5 dB |
| 48 um, 0.2 um | 768 um | 0.5 pF | +3.3 dBm | +14.2 dBm | 10.9 dB |
| 48 um, 0.2 um | 512 um | 1 pF | +2.6 dBm | +13.4 dBm | 10.8 dB |

## 3. The written cells, VCAS variants

The cells of this repository with the variants below; best of codes 0, 6, 10, 13, 16, 20
and 26.

| VCAS | C2 | IIP3, code 0 | Best IIP3 | Boost |
|---|---|---|---|---|
| replica, 2 pF | 0.6 pF | -1.8 dBm | +0.9 dBm | 2.7 dB |
| ideal 1.02 V | 0.6 pF | +0.3 dBm | +6.9 dBm | 6.6 dB |
| replica, 1 nF ideal | 0.6 pF | +0.3 dBm | +6.8 dBm | 6.5 dB |
| replica, 48 pF cap_cmim | 0.6 pF | +0.2 dBm | +6.4 dBm | 6.2 dB |
| replica, 48 pF cap_cmim | 0.43 pF | +0.4 dBm | +7.7 dBm | 7.3 dB |

## 4. Single checks while the cells settled

These were single runs of the cells or benches before the change that each names. Their
logs were not kept; the benches that replace them run in CI.

| Check | Run | Figure |
|---|---|---|
| mu without the RFOUT resistor | `signoff sim signoff/lna.toml ac --corner tt` | 1.0002 at 0.1 GHz, with S22 of 0.99976 |
| M1 current with MB at 0.5 um | operating point of the cells, tt | 4.67 mA |
| M1 current with MB at 0.4 um | operating point of the cells, tt | 5.94 mA |
| IM3 sides before the VB3 capacitor | `make sweep` at tt, best code 17 | lower side +7.45 dB, upper side +8.13 dB over code 0 |

## 5. VB3 capacitor and X level

The cells with the variants below, on scratch decks with ideal code sources; gain of each
IM3 side over code 0 at its best code among 0, 10, 12, 14, 16 and 19.

| Variant | Lower side | Upper side | Best code of the lower IIP3 |
|---|---|---|---|
| as before | 7.53 dB | 8.23 dB | 17 |
| VB3 2 pF | 8.89 dB | 9.66 dB | 12 |
| VB3 5 pF | 8.97 dB | 9.76 dB | 12 |
| VB3 11 pF | 9.02 dB | 9.82 dB | 12 |
| VB3 5 pF, MC1 3 um | 9.22 dB | 9.98 dB | 10 |

## 6. Trim step check at reltol 1e-4

The trim bench of `signoff run` stopped with code 10 at +10.12 dBm at the normal step and
+9.23 dBm at half of it. The same code on a scratch deck, with the settings below:

| Largest step | reltol 1e-4 | reltol 1e-5 |
|---|---|---|
| 2 ps | +9.60 dBm | +9.69 dBm |
| 1 ps | +9.64 dBm | +9.69 dBm |
| 0.5 ps | +9.70 dBm | +9.68 dBm |
| 0.25 ps | | +9.70 dBm |

At reltol 1e-5 the trim bench's own step check now agrees within 0.01 dB.

## 7. Headroom of M1 and M2 at 1.08 V

Scratch decks with the cells of this repository, operating points at codes 0, 16 and 31,
and the same two-tone deck as benches/trim.py at tt (codes as listed, -25 dBm per tone).
The decks were not kept; the cells and the margin bench replace them. The margins are
VDS - VDSAT from the PSP model's vdss, the least over the three codes.

Device checks at 6 mA, one device alone (VDSAT of M1 at VDS 0.6 V; VGS of M2 with its
source at 0.55 V):

| Device | tt VDSAT or VGS | ss, 85 C |
|---|---|---|
| M1 48 um, L 0.2 um | 0.356 V | 0.392 V |
| M1 72 um, L 0.2 um | 0.303 V | 0.333 V |
| M1 48 um, L 0.15 um | 0.333 V | 0.351 V |
| M1 48 um, L 0.13 um | 0.327 V | 0.335 V |
| M2 768 um, VGS | 0.545 V | 0.567 V |
| M2 1536 um, VGS | 0.499 V | 0.519 V |

Variants of the core, margins of M1 and M2 at ss_hot and at the fast, 85 C, 1.08 V
crossing, and the two-tone at tt:

| Variant | M1 ss_hot | M2 ss_hot | M1 ff, 85 C, 1.08 V | IIP3 code 0 | Best IIP3 (code) |
|---|---|---|---|---|---|
| first circuit (M1 48/0.2, M2 768) | 0.041 V | 0.437 V | 0.048 V | +0.69 dBm | +10.14 dBm (11) |
| M1 72/0.2, M2 1536, MC1 1 um | 0.169 V | 0.381 V | 0.195 V | +1.80 dBm | +6.48 dBm (4) |
| M1 72/0.2, M2 768 | | | | +1.47 dBm | +5.31 dBm (6) |
| M1 60/0.2, M2 1536 | 0.147 V | 0.390 V | 0.183 V | +1.54 dBm | +8.28 dBm (4) |
| M1 54/0.15, M2 1536 | 0.168 V | 0.389 V | 0.200 V | +1.14 dBm | +7.50 dBm (3) |
| M1 48/0.13, M2 1536 | 0.171 V | 0.387 V | 0.200 V | +0.96 dBm | +7.67 dBm (3) |
| M1 48/0.15, M2 1536 | 0.154 V | 0.387 V | 0.190 V | +1.07 dBm | +8.79 dBm (4) |
| as above, MP1 and MP2 24 um, MD 24 um | 0.167 V | 0.375 V | 0.216 V | +1.21 dBm | +10.69 dBm (4) |
| as above, MD 48 um | | | | +1.21 dBm | +10.70 dBm (8) |

With MP1 widened alone (MP2 left at 8 um, a 3:1 mirror) X fell by 0.1 V and the best
IIP3 at tt fell to +5.1 dBm, which shows how much the trim depends on M1's headroom.

## 8. Reference pin fed from a PMOS mirror

The amplifier with IREF fed by an ideal 50 uA source and by a kit PMOS mirror (20 um,
L = 1 um, from VDD), M1's drain current at code 16:

| Core | Pin, tt | Pin, ss_hot | M1 change, ss_hot | M1 change, ss_cold |
|---|---|---|---|---|
| first circuit (IREF on MB) | 0.858 V | 0.930 V | -11.4% | -10.2% |
| IREF on a long diode, PMOS copy 20 um L 1 um into MB, EN switch in the copy's source | 0.405 V | 0.437 V | +0.04% | -0.13% |

The second row fixed the pin, but M1 carried only 4.9 mA at ss_hot against 6.2 mA
before. Moving the EN switch from the source to the drain of the NMOS copy and widening
the PMOS copy to 80 um at L = 2 um brought it to 5.7 to 6.1 mA (ac bench, idd_on).

## 9. Stability of M1's stage with the drawn cascode

The ac bench (stage and amplifier mu, 0.1 to 10 GHz, least of codes 0, 16 and 31) on
scratch copies of the configuration, at tt unless named, with Ld at 2.6 nH and no snubber
except where listed. "Cdx" is a capacitor added from D to X in a copy of the schematic.

| Case | Stage mu | Amplifier mu | S21 min |
|---|---|---|---|
| schematic, no wire loads | 1.0351 | 1.0319 | 13.96 dB |
| extracted core (180 fF from D to X) | 0.9842 at 7.5 GHz | 1.0108 | 13.65 dB |
| schematic, Cdx 180 fF | 0.975 | 1.0092 | 14.40 dB |
| schematic, M2 1024 um, Cdx 120 fF | 0.9721 | 1.0136 | 12.82 dB |
| schematic, M2 1024 um, Cdx 120 fF, ff_cold | 0.9669 | 1.0252 | 13.26 dB |
| schematic, Cdx 180 fF, ideal 50 ohm + 0.1 pF from D | 0.998 | 1.0166 | 14.05 dB |
| schematic, Cdx 180 fF, ideal 100 ohm + 0.1 pF | 1.009 | 1.021 | 13.95 dB |
| schematic, Cdx 180 fF, ideal 100 ohm + 0.2 pF | 1.0424 | 1.0343 | 13.03 dB |
| schematic, Cdx 180 fF, ideal 200 ohm + 0.2 pF | 1.0264 | 1.0284 | 12.77 dB |

On the extracted core with the kit's rsil and cap_cmim as the snubber, S21 at the band
edges (2.402 / 2.480 GHz) and the least mu:

| Snubber, Ld | Corner | S21 edges | Stage mu | Amplifier mu |
|---|---|---|---|---|
| 100 ohm, 0.2 pF, 2.6 nH | tt | 12.60 / 11.92 dB | 1.0337 | 1.0302 |
| 100 ohm, 0.2 pF, 2.6 nH | ss_hot | 10.75 / 10.06 dB | 1.0312 | 1.024 |
| 100 ohm, 0.2 pF, 2.3 nH | ss_hot | 11.22 / 10.78 dB | | |
| 150 ohm, 0.15 pF, 2.2 nH | ss_hot | 11.38 / 11.17 dB | 1.0198 | 1.0195 |
| 100 ohm, 0.15 pF, 2.2 nH | tt | 13.30 / 13.21 dB | 1.0244 | 1.0264 |
| 100 ohm, 0.15 pF, 2.2 nH | ss_hot | 11.58 / 11.34 dB | 1.0257 | 1.0218 |
| 100 ohm, 0.15 pF, 2.2 nH | ff_cold | 14.32 / 14.45 dB | 1.0147 | 1.0321 |

The last three rows are the design as built.
