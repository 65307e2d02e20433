Table written by `signoff run signoff/lna.toml` (build/signoff/lna/spec/table.md), on the schematic, copied here unchanged below this line.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 across 2.402-2.480 GHz, worst of trim codes 0, 16 and 31 | at least 10 | 11.452 | dB | ss_hot | 11.452 | 14.594 | met on the schematic |
| noise figure across the band from .noise, worst of codes 0, 16 and 31 | at most 4.5 | 3.0659 | dB | ss_hot | 2.1596 | 3.0659 | met on the schematic |
| S11 across the band, worst of codes 0, 16 and 31 | at most -8 | -14.49 | dB | ff_hot | -19.87 | -14.49 | met on the schematic |
| least Edwards-Sinsky mu of the amplifier from 0.1 to 10 GHz (mu above 1) | at least 1 | 1.0334 |  | ss_hot | 1.0334 | 1.0568 | met on the schematic |
| IIP3 at the trimmed code, transistors | at least -3 | 10.138 | dBm | tt | 10.138 | 10.138 | met on the schematic |
| trimmed IIP3 less IIP3 at code 0 (M3 off), transistors | at least 6 | 9.4499 | dB | tt | 9.4499 | 9.4499 | met on the schematic |
| largest \|model - transistor\| IIP3 at code 0 and at the four codes either side of the best one | at most 1.5 |  | dB |  |  |  | not measured |
| IIP3 with the code trimmed at the process corner's 27 C point and held, model | at least -7 |  | dBm |  |  |  | not measured |
| the best code found at the process corner's 27 C point, model | at least 2, at most 29 |  | code |  |  |  | not measured |
| supply power in receive at code 31, the most, from a transient | at most 10 | 8.1812 | mW | tt | 8.1812 | 8.1812 | met on the schematic |
| the whole circuit enabled amplifies a -25 dBm 2.44 GHz tone into 50 ohm (transient gain) | at least 10 | 14.833 | dB | tt | 14.833 | 14.833 | met on the schematic |
| the same transient gain at every corner | at least 10 | 13.198 | dB | ss_hot | 13.198 | 15.9 | met on the schematic |
| from enable to the supply current within 1% and the M3 gate within 1 mV of final, code 16 | at most 2 | 1.32 | us | ss_hot | 0.9596 | 1.32 | met on the schematic |
| failed checks of the control block's self-checking bench | at most 0 |  | checks |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| routing DRC and antenna violations after the stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| noise figure across the band, typical | at most 3 | 2.5292 | dB | tt | 2.5292 | 2.5292 | met on the schematic (stretch) |
| trimmed IIP3, transistors, typical | at least 0 | 10.138 | dBm | tt | 10.138 | 10.138 | met on the schematic (stretch) |
