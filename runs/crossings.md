# Crossing records on the schematic

These figures come from the ac, rx, wake and margin benches at six crossings of the locked
corners, on the schematic of commit 5962151 (cells/lna.sp with Ld at 2.2 nH and the
100 ohm and 0.15 pF snubber on D, around cells/lna_core.sp without the estimated wire
loads). The crossings are run outside CI, once, and are not corners of the sign-off.

## 1. Crossings

Two crossings move the supply of a locked corner to the other end of its range. They were
run from signoff/lna.toml with `--at`:

```
signoff sim signoff/lna.toml BENCH --schematic --corner ff_hot --at vdd=1.08 -j 1 --out DIR
signoff sim signoff/lna.toml BENCH --schematic --corner ss_cold --at vdd=1.32 -j 1 --out DIR
```

Four crossings pair slow transistors with fast passives and fast transistors with slow
passives, at the supply of the transistors' own corner and at both temperatures. A corner's
passives cannot be set by `--at`, so these were run through the scratch configuration in
section 4, saved outside the project and run from the project's root:

```
signoff sim CROSSINGS.toml BENCH --schematic --corner sf_hot -j 1 --out DIR
```

The four crossings are listed below. Note that sf and fs here name the pairing of transistors
with passives, not the kit's mixed NMOS and PMOS corners.

| Crossing | MOS | Passives (res, cap, hbt) | VDD | Temperature |
|---|---|---|---|---|
| sf_hot | ss | bcs | 1.08 V | 85 C |
| sf_cold | ss | bcs | 1.08 V | -40 C |
| fs_hot | ff | wcs | 1.32 V | 85 C |
| fs_cold | ff | wcs | 1.32 V | -40 C |

## 2. Results

The table below gives every figure at each crossing, in the form of the corner record. The
band figures are the worst over codes 0, 16 and 31, with the frequency and code of each
worst case in parentheses.

| Figure | ff_hot, 1.08 V | ss_cold, 1.32 V | sf_hot | sf_cold | fs_hot | fs_cold |
|---|---|---|---|---|---|---|
| S21, least in band (dB) | 11.96 (2.402 GHz, code 0) | 12.85 (2.402 GHz, code 0) | 11.10 (2.402 GHz, code 0) | 12.07 (2.402 GHz, code 0) | 12.37 (2.402 GHz, code 0) | 13.47 (2.402 GHz, code 0) |
| S21 at 2.402 GHz, least code (dB) | 11.96 | 12.85 | 11.10 | 12.07 | 12.37 | 13.47 |
| S21 at 2.480 GHz, least code (dB) | 12.46 | 13.03 | 11.68 | 12.64 | 12.52 | 13.59 |
| S11, greatest in band (dB) | -11.81 (2.402 GHz, code 0) | -17.73 (2.402 GHz, code 0) | -10.50 (2.402 GHz, code 0) | -11.54 (2.402 GHz, code 0) | -19.81 (2.402 GHz, code 0) | -17.13 (2.480 GHz, code 31) |
| NF, greatest in band (dB) | 2.94 (2.480 GHz, code 0) | 2.16 (2.480 GHz, code 0) | 3.09 (2.402 GHz, code 0) | 2.36 (2.480 GHz, code 0) | 2.78 (2.480 GHz, code 0) | 2.09 (2.480 GHz, code 0) |
| mu of the amplifier, least | 1.0530 (10.000 GHz, code 31) | 1.0507 (10.000 GHz, code 31) | 1.0521 (10.000 GHz, code 31) | 1.0554 (10.000 GHz, code 31) | 1.0485 (10.000 GHz, code 31) | 1.0516 (10.000 GHz, code 31) |
| mu of M1's stage, least | 1.0854 (10.000 GHz, code 31) | 1.0869 (10.000 GHz, code 31) | 1.0832 (10.000 GHz, code 31) | 1.0686 (10.000 GHz, code 31) | 1.0961 (10.000 GHz, code 31) | 1.0891 (10.000 GHz, code 31) |
| S22, greatest in band (dB) | -7.46 (2.402 GHz, code 0) | -8.12 (2.402 GHz, code 0) | -7.08 (2.402 GHz, code 0) | -6.59 (2.402 GHz, code 0) | -8.61 (2.402 GHz, code 0) | -8.52 (2.402 GHz, code 0) |
| S12, greatest in band (dB) | -37.26 (2.480 GHz, code 16) | -41.76 (2.480 GHz, code 16) | -38.27 (2.480 GHz, code 16) | -40.82 (2.480 GHz, code 16) | -38.96 (2.480 GHz, code 16) | -40.63 (2.480 GHz, code 16) |
| Transient gain, code 31 (dB) | 12.84 | 13.48 | 12.02 | 12.87 | 13.10 | 14.04 |
| Receive power, code 31 (mW) | 7.30 | 9.74 | 6.74 | 6.68 | 10.01 | 10.07 |
| Wake-up, code 16 (us) | 0.914 | 1.167 | 1.035 | 0.980 | 1.192 | 1.048 |
| Wake-up, supply current part (us) | 0.914 | 1.167 | 1.035 | 0.980 | 1.192 | 1.048 |
| Wake-up, M3 gate part (us) | 0.180 | 0.213 | 0.185 | 0.203 | 0.305 | 0.199 |
| M1 margin, least code (V) | 0.214 | 0.353 | 0.184 | 0.182 | 0.319 | 0.366 |
| M2 margin, least code (V) | 0.313 | 0.511 | 0.378 | 0.462 | 0.435 | 0.472 |
| IREF pin, enabled (V) | 0.348 | 0.464 | 0.437 | 0.464 | 0.348 | 0.377 |
| IREF pin, power-down (V) | 0.348 | 0.464 | 0.437 | 0.464 | 0.348 | 0.377 |
| Supply current, code 0 (mA) | 6.457 | 7.081 | 6.011 | 5.955 | 7.213 | 7.249 |
| Supply current, code 16 (mA) | 6.596 | 7.208 | 6.111 | 6.046 | 7.388 | 7.420 |
| Supply current, code 31 (mA) | 6.715 | 7.323 | 6.200 | 6.130 | 7.534 | 7.567 |
| Supply current, power-down (uA) | 50.16 | 50.00 | 50.01 | 50.00 | 50.18 | 50.01 |

The DC figures of sf_hot and sf_cold equal those of ss_hot and ss_cold in
runs/corners_schematic.md, and those of fs_hot and fs_cold equal those of ff_hot and ff_cold,
because no kit passive carries DC current.

## 3. Limits

The rows of the locked limits are judged at the crossings below. Every one is met.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21 | >= 10 dB | 11.10 dB | sf_hot | met |
| NF | <= 4.5 dB | 3.09 dB | sf_hot | met |
| S11 | <= -8 dB | -10.50 dB | sf_hot | met |
| mu, amplifier and M1 stage | > 1 | 1.0485 | fs_hot | met |
| Transient gain | >= 10 dB | 12.02 dB | sf_hot | met |
| Wake-up | <= 2 us | 1.192 us | fs_hot | met |
| M1 margin | >= 0.15 V | 0.182 V | sf_cold | met |
| M2 margin | >= 0.15 V | 0.313 V | ff_hot, 1.08 V | met |

The NF stretch goal of 3 dB, which holds at tt alone, is missed at sf_hot (3.09 dB, at
2.402 GHz). The receive power at code 31 is 10.01 mW at fs_hot and 10.07 mW at fs_cold, over
the 10 mW that the power row sets at tt alone, so `signoff sim` exited with 1 on those two rx
runs. Every other run exited with 0. As at the locked corners, the least mu falls at 10 GHz,
the top of the swept range, where it is still falling. S22, which has no limit row, reaches
-6.59 dB at sf_cold.

## 4. Scratch configuration

The configuration holds signoff/lna.toml with the locked limits written in, since a
configuration cannot override a corner of an included file. The four crossing corners are
added after the five locked ones. A first form that replaced the five with the four is
refused by `signoff validate`, because rows name the locked corners:

```
SIGNOFF ERROR: there is no corner tt; there are sf_hot, sf_cold, fs_hot, fs_cold
```

`signoff sim` with `--corner sf_hot` runs that first form all the same, and its ac figures
at sf_hot equal those in section 2.

The configuration as run, which passes `signoff validate`, is given below.

```toml
# Crossings of abb_linear_lna, outside CI: signoff/lna.toml with the limits of
# signoff/lna.limits.toml written in and four corners added. Run from the
# project's root.

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an RF amplifier has no Liberty view: its rows judge transistor benches and the Verilog-A transconductance model"

# Typical, then the process extremes at both ends of -40..85 C.
# Slow at 1.08 V: hot gives the least gain and the most noise, cold the least headroom.
# Fast at 1.32 V: cold gives the most gain (stability), hot the lowest thresholds.
# Passives move with the transistors; the crossings are run outside CI.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

# Crossings: slow transistors with fast passives and fast transistors with slow
# passives, each at its own process corner's supply and at both temperatures.
# The rows name the five corners above, so those stay in the list.
[[corner]]
name = "sf_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "sf_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fs_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fs_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

# ---- Small-signal rows: 2.402 to 2.480 GHz, 50 ohm source and load, every corner.
[[spec]]
name = "s21"
about = "S21 across 2.402-2.480 GHz, worst of trim codes 0, 16 and 31"
figure = "ac.s21_min_db"
min = 10
unit = "dB"

[[spec]]
name = "nf"
about = "noise figure across the band from .noise, worst of codes 0, 16 and 31"
figure = "ac.nf_max_db"
max = 4.5
unit = "dB"

[[spec]]
name = "s11"
about = "S11 across the band, worst of codes 0, 16 and 31"
figure = "ac.s11_max_db"
max = -8
unit = "dB"

[[spec]]
name = "stability"
about = "least Edwards-Sinsky mu from 0.1 to 10 GHz, of the amplifier and of M1's stage alone (ports at G1 and D)"
figure = "ac.mu_min"
min = 1.0
unit = ""

# ---- Linearity on transistors at 27 C: two tones at 2.44 and 2.48 GHz, -25 dBm
# each, IIP3 referred to available source power, after the production trim search.
[[spec]]
name = "iip3_trimmed"
about = "IIP3 at the trimmed code, transistors"
figure = "trim.iip3_dbm"
min = -3
unit = "dBm"
corners = ["tt"]
reason = "the specification sets the trimmed transistor IIP3 at the typical corner; model_iip3 holds every corner"

[[spec]]
name = "iip3_boost"
about = "trimmed IIP3 less IIP3 at code 0 (M3 off), transistors"
figure = "trim.boost_db"
min = 6
unit = "dB"
corners = ["tt"]
reason = "the specification sets the trim gain at the typical corner on transistors"

[[spec]]
name = "model_agreement"
about = "largest |model - transistor| IIP3 at code 0 and at the four codes either side of the best one"
figure = "trim.model_err_db"
max = 1.5
unit = "dB"
corners = ["tt"]
reason = "the specification compares the model with the transistors at the typical corner"

# ---- The model at every corner and mismatch sample: the code is trimmed at the
# corner's process, 27 C and 1.2 V, then held at the corner's supply and temperature.
[[spec]]
name = "model_iip3"
about = "IIP3 with the code trimmed at the process corner's 27 C point and held, model"
figure = "model.iip3_dbm"
min = -7
unit = "dBm"
samples = 3
corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]

[[spec]]
name = "model_code"
about = "the best code found at the process corner's 27 C point, model"
figure = "model.best_code"
min = 2
max = 29
unit = "code"
samples = 3
corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]

# ---- Power and the main function on transistors.
[[spec]]
name = "power"
about = "supply power in receive at code 31, the most, from a transient"
figure = "rx.power_mw"
max = 10
unit = "mW"
corners = ["tt"]
reason = "the specification sets receive power at the typical corner"

[[spec]]
name = "function_tt"
about = "the whole circuit enabled amplifies a -25 dBm 2.44 GHz tone into 50 ohm (transient gain)"
figure = "rx.gain_db"
min = 10
unit = "dB"
corners = ["tt"]
reason = "the first proof of function stands at the typical corner alone; the row function holds it at every corner"

[[spec]]
name = "function"
about = "the same transient gain at every corner"
figure = "rx.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "wakeup"
about = "from enable to the supply current within 1% and the M3 gate within 1 mV of final, code 16"
figure = "wake.wake_us"
max = 2.0
unit = "us"

# ---- The control logic: its bench in Icarus and its OpenROAD flow.
[[spec]]
name = "logic_bench"
about = "failed checks of the control block's self-checking bench"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "a logic simulation in Icarus, on which no process corner bears"

[[spec]]
name = "logic_reset"
about = "outputs that are unknown after reset in Icarus"
figure = "logic.unknown_outputs"
max = 0
unit = "outputs"
corners = ["tt"]
reason = "a logic simulation in Icarus, on which no process corner bears"

[[spec]]
name = "flow_violations"
about = "routing DRC and antenna violations after the stock OpenROAD flow"
figure = "flow.violations"
max = 0
unit = "violations"
corners = ["tt"]
reason = "the flow judges the logic at its own slow and fast Liberty corners"

[[spec]]
name = "flow_setup"
about = "worst setup slack at the slow and fast corners with a 5% derate"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow judges the logic at its own slow and fast Liberty corners"

[[spec]]
name = "flow_hold"
about = "worst hold slack at the slow and fast corners with a 5% derate"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow judges the logic at its own slow and fast Liberty corners"

# ---- Stretch: printed, gating nothing.
[[spec]]
name = "nf_stretch"
about = "noise figure across the band, typical"
figure = "ac.nf_max_db"
max = 3.0
unit = "dB"
corners = ["tt"]
stretch = true

[[spec]]
name = "iip3_stretch"
about = "trimmed IIP3, transistors, typical"
figure = "trim.iip3_dbm"
min = 0
unit = "dBm"
corners = ["tt"]
stretch = true


[library]
cells = ["lna_core"]
schematic = "cells/{cell}.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
post = "python3 benches/ac_post.py"

[[bench]]
name = "rx"
deck = "benches/rx.sp"
post = "python3 benches/rx_post.py"

[[bench]]
name = "wake"
deck = "benches/wake.sp"
post = "python3 benches/wake_post.py"

[[bench]]
name = "iref"
deck = "benches/iref.sp"

[[bench]]
name = "margin"
command = "python3 benches/margin.py"
cell = ["lna_core"]

[[bench]]
name = "trim"
command = "python3 benches/trim.py"
cell = ["lna_core"]
minutes = 30

# ---- Rows of the project's own
[[spec]]
name = "iref_mirror"
about = "change of M1's current with IREF fed from a kit PMOS mirror instead of an ideal source, code 0"
figure = "iref.iref_error_pct"
min = -2
max = 2
unit = "%"

# ---- Planted faults
[[fault]]
patch = "tests/faults/ls_decade_slip.patch"
fails = "spec:s11"
```
