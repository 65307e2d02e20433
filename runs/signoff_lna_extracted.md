Table written by `signoff run signoff/lna.toml` (build/signoff/lna/spec/table.md) on the working tree after commit 524624e, every row on the extracted core, copied here unchanged below this line. The `.ci/run` of commit fa4125c on a clean clone wrote the same table, and so did that of commit 773f700, whose trim bench runs on the netlist with parallel fingers folded (design notes, note 15).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 across 2.402-2.480 GHz, worst of trim codes 0, 16 and 31 | at least 10 | 11.341 | dB | ss_hot | 11.341 | 14.319 | met |
| noise figure across the band from .noise, worst of codes 0, 16 and 31 | at most 4.5 | 3.049 | dB | ss_hot | 2.227 | 3.049 | met |
| S11 across the band, worst of codes 0, 16 and 31 | at most -8 | -15.446 | dB | ff_hot | -21.258 | -15.446 | met |
| least Edwards-Sinsky mu from 0.1 to 10 GHz, of the amplifier and of M1's stage alone (ports at G1 and D) | at least 1 | 1.0147 |  | ff_cold | 1.0147 | 1.0244 | met |
| IIP3 at the trimmed code, transistors | at least -3 | 15.005 | dBm | tt | 15.005 | 15.005 | met |
| trimmed IIP3 less IIP3 at code 0 (M3 off), transistors | at least 6 | 13.074 | dB | tt | 13.074 | 13.074 | met |
| largest \|model - transistor\| IIP3 at code 0 and at the four codes either side of the best one | at most 1.5 |  | dB |  |  |  | not measured |
| IIP3 with the code trimmed at the process corner's 27 C point and held, model | at least -7 |  | dBm |  |  |  | not measured |
| the best code found at the process corner's 27 C point, model | at least 2, at most 29 |  | code |  |  |  | not measured |
| supply power in receive at code 31, the most, from a transient | at most 10 | 8.4833 | mW | tt | 8.4833 | 8.4833 | met |
| the whole circuit enabled amplifies a -25 dBm 2.44 GHz tone into 50 ohm (transient gain) | at least 10 | 13.828 | dB | tt | 13.828 | 13.828 | met |
| the same transient gain at every corner | at least 10 | 12.045 | dB | ss_hot | 12.045 | 14.96 | met |
| from enable to the supply current within 1% and the M3 gate within 1 mV of final, code 16 | at most 2 | 1.2614 | us | ss_hot | 0.8684 | 1.2614 | met |
| failed checks of the control block's self-checking bench | at most 0 |  | checks |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| routing DRC and antenna violations after the stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| noise figure across the band, typical | at most 3 | 2.5746 | dB | tt | 2.5746 | 2.5746 | met (stretch) |
| trimmed IIP3, transistors, typical | at least 0 | 15.005 | dBm | tt | 15.005 | 15.005 | met (stretch) |
| change of M1's current with IREF fed from a kit PMOS mirror instead of an ideal source, code 0 | at least -2, at most 2 | 0.79803 | % | ff_cold | -0.32271 | 0.79803 | met |
