# Crossing records on the schematic

These figures come from the ac, rx, wake and margin benches at six crossings of the locked
corners, on the schematic of commit c1296d4 (the narrowed DAC reference, Ld returning to
the undamped 96 pF). The crossings are run outside CI, once, and are not corners of the
sign-off. The wake bench runs its two rows, code 16 and code 5.

## 1. Crossings

Two crossings move the supply of a locked corner to the other end of its range. Four pair
slow transistors with fast passives and fast transistors with slow passives, at the supply
of the transistors' own corner and at both temperatures. A corner's passives cannot be set
by `--at`, so these four run through a scratch configuration, saved outside the project,
that includes signoff/lna.toml and adds them (section 4). Note that sf and fs here name
the pairing of transistors with passives, not the kit's mixed NMOS and PMOS corners. The
record was made from the project's root by

```
make crossings CROSSINGS=<scratch>/crossings.toml
```

which runs, for each of the four benches:

```
signoff sim signoff/lna.toml BENCH --schematic --corner ff_hot --at vdd=1.08 -j 1 --out DIR
signoff sim signoff/lna.toml BENCH --schematic --corner ss_cold --at vdd=1.32 -j 1 --out DIR
signoff sim <scratch>/crossings.toml BENCH --schematic --corner sf_hot,sf_cold,fs_hot,fs_cold -j 2 --out DIR
```

| Crossing | MOS | Passives (res, cap, hbt) | VDD | Temperature |
|---|---|---|---|---|
| sf_hot | ss | bcs | 1.08 V | 85 C |
| sf_cold | ss | bcs | 1.08 V | -40 C |
| fs_hot | ff | wcs | 1.32 V | 85 C |
| fs_cold | ff | wcs | 1.32 V | -40 C |

## 2. Results

The table below gives the figures that the benches printed at each crossing. The band
figures are the worst over codes 0, 16 and 31.

| Figure | ff_hot, 1.08 V | ss_cold, 1.32 V | sf_hot | sf_cold | fs_hot | fs_cold |
|---|---|---|---|---|---|---|
| S21, least in band (dB) | 11.52 | 12.55 | 10.65 | 11.59 | 12.09 | 13.17 |
| S21 at 2.402 GHz, least code (dB) | 11.52 | 12.55 | 10.65 | 11.59 | 12.09 | 13.17 |
| S21 at 2.480 GHz, least code (dB) | 12.10 | 12.79 | 11.31 | 12.23 | 12.30 | 13.35 |
| S11, greatest in band (dB) | -11.74 | -17.69 | -10.44 | -11.48 | -19.78 | -18.27 |
| NF, greatest in band (dB) | 2.95 | 2.17 | 3.11 | 2.37 | 2.78 | 2.10 |
| mu of the amplifier, least | 1.0531 | 1.0507 | 1.0522 | 1.0554 | 1.0486 | 1.0516 |
| mu of M1's stage, least | 1.0857 | 1.0869 | 1.0835 | 1.0688 | 1.0963 | 1.0892 |
| S22, greatest in band (dB) | -7.13 | -7.99 | -6.78 | -6.47 | -8.39 | -8.38 |
| S12, greatest in band (dB) | -37.43 | -41.80 | -38.47 | -41.10 | -38.91 | -40.67 |
| Transient gain, code 31 (dB) | 12.17 | 12.97 | 11.32 | 12.19 | 12.56 | 13.56 |
| Receive power, code 31 (mW) | 7.14 | 9.53 | 6.61 | 6.55 | 9.77 | 9.83 |
| Wake-up, code 16 (us) | 0.914 | 1.166 | 1.035 | 0.979 | failed | 1.046 |
| Wake-up, code 5 (us) | 0.913 | 1.165 | 1.034 | 0.979 | 1.188 | 1.044 |
| M1 margin, least code (V) | 0.214 | 0.353 | 0.183 | 0.182 | 0.318 | 0.366 |
| M2 margin, least code (V) | 0.298 | 0.495 | 0.364 | 0.452 | 0.413 | 0.457 |
| IREF pin, enabled (V) | 0.348 | 0.464 | 0.437 | 0.464 | 0.348 | 0.377 |
| Supply current, codes 0 to 31, ac copies (mA) | 6.435 to 6.571 | 7.056 to 7.173 | 5.991 to 6.086 | 5.934 to 6.021 | 7.189 to 7.356 | 7.223 to 7.388 |

The wake bench at fs_hot and code 16 failed once: its post script found no rising code
bit, because the controller had loaded code 0 (design note 28). The same deck run again
alone (`signoff sim <scratch>/crossings.toml wake --schematic --corner fs_hot -j 1`) gave
1.190 us at code 16 and 1.189 us at code 5. The benches now step the stored code up after
the co-simulation has started.

## 3. Limits

The rows of the locked limits are judged at the crossings below. Every one is met.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21 | >= 10 dB | 10.65 dB | sf_hot | met |
| NF | <= 4.5 dB | 3.11 dB | sf_hot | met |
| S11 | <= -8 dB | -10.44 dB | sf_hot | met |
| mu, amplifier and M1 stage | > 1 | 1.0486 | fs_hot | met |
| Transient gain | >= 10 dB | 11.32 dB | sf_hot | met |
| Wake-up | <= 2 us | 1.190 us | fs_hot (rerun) | met |
| M1 margin | >= 0.15 V | 0.182 V | sf_cold | met |
| M2 margin | >= 0.15 V | 0.298 V | ff_hot, 1.08 V | met |

The receive power at code 31 is 9.83 mW or less at every crossing, under the 10 mW that
the power row sets at tt alone. The NF stretch goal of 3 dB, which holds at tt alone, is
missed at sf_hot (3.11 dB). S22, which has no limit row, reaches -6.47 dB at sf_cold.

## 4. Scratch configuration

The configuration as run, which passes `signoff validate`, is given below.

```toml
include = "signoff/lna.toml"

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


```
