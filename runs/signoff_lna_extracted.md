Table written by `signoff run signoff/lna.toml` (build/signoff/lna/spec/table.md) in the .ci/run of commit efb4ee7 on a clean clone, every row on the extracted core, copied here unchanged below this line. The run ended SIGNOFF OPEN: every row passed except package_mu_stage, which stands on the pending list, and the four planted faults were caught. The rx and wake rows carry the kit's standard-cell buffers simulated from their SPICE netlists, so signoff labels them as on the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 across 2.402-2.480 GHz, worst of trim codes 0, 16 and 31 | at least 10 | 11.341 | dB | ss_hot | 11.341 | 14.319 | met |
| noise figure across the band from .noise, worst of codes 0, 16 and 31 | at most 4.5 | 3.049 | dB | ss_hot | 2.227 | 3.049 | met |
| S11 across the band, worst of codes 0, 16 and 31 | at most -8 | -15.446 | dB | ff_hot | -21.258 | -15.446 | met |
| least Edwards-Sinsky mu from 0.1 to 10 GHz, of the amplifier and of M1's stage alone (ports at G1 and D) | at least 1 | 1.0147 |  | ff_cold | 1.0147 | 1.0244 | met |
| IIP3 at the trimmed code, transistors | at least -3 | 16.96 | dBm | tt | 16.96 | 16.96 | met |
| trimmed IIP3 less IIP3 at code 0 (M3 off), transistors | at least 6 | 15.028 | dB | tt | 15.028 | 15.028 | met |
| largest \|model - transistor\| IIP3 at code 0 and at the four codes either side of the best one | at most 1.5 | 0.3447 | dB | tt | 0.3447 | 0.3447 | met |
| IIP3 with the code trimmed at the process corner's 27 C point and held, model | at least -7 | 4.7778 | dBm | ss_hot sample 1 | 4.7778 | 16.525 | met |
| the best code found at the process corner's 27 C point, model | at least 2, at most 29 | 2 | code | ss_hot sample 1 | 2 | 14 | met |
| supply power in receive at code 31, the most, from a transient | at most 10 | 8.483 | mW | tt | 8.483 | 8.483 | met on the schematic |
| the whole circuit enabled amplifies a -25 dBm 2.44 GHz tone into 50 ohm (transient gain) | at least 10 | 13.82 | dB | tt | 13.82 | 13.82 | met on the schematic |
| the same transient gain at every corner | at least 10 | 12.033 | dB | ss_hot | 12.033 | 14.956 | met on the schematic |
| from enable to the supply current within 1% and the M3 gate within 1 mV of final, code 16 | at most 2 | 1.2612 | us | ss_hot | 0.8683 | 1.2612 | met on the schematic |
| failed checks of the control block's self-checking bench | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing DRC and antenna violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 20.34 | ns | tt | 20.34 | 20.34 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.124 | ns | tt | 0.124 | 0.124 | met |
| noise figure across the band, typical | at most 3 | 2.5746 | dB | tt | 2.5746 | 2.5746 | met (stretch) |
| trimmed IIP3, transistors, typical | at least 0 | 16.96 | dBm | tt | 16.96 | 16.96 | met (stretch) |
| change of M1's current with IREF fed from a kit PMOS mirror instead of an ideal source, code 0 | at least -2, at most 2 | 0.79803 | % | ff_cold | -0.32271 | 0.79803 | met |
| worst recovery slack of the synchronised reset at the slow and fast corners with a 5% derate | at least 0 | 29.834 | ns | tt | 29.834 | 29.834 | met |
| worst removal slack of the synchronised reset at the slow and fast corners with a 5% derate | at least 0 | 0.184 | ns | tt | 0.184 | 0.184 | met |
| S21 in the band on bond wires, codes 0, 16 and 31 | at least 10 | 10.012 | dB | ss_hot | 10.012 | 13.364 | met |
| NF in the band on bond wires, codes 0, 16 and 31 | at most 4.5 | 2.8831 | dB | ss_hot | 2.0356 | 2.8831 | met |
| S11 in the band on bond wires, codes 0, 16 and 31 | at most -8 | -12.645 | dB | ff_hot | -18.069 | -12.645 | met |
| mu of the amplifier on bond wires, 0.1 to 40 GHz | at least 1 | 1.0033 |  | ss_hot | 1.0033 | 1.0052 | met |
| mu of M1's stage on bond wires, ports on the board ground, 0.1 to 10 GHz | at least 1 | 0.7646 |  | ff_cold | 0.7646 | 0.8402 | missed |
| least IIP3 at the trimmed code at -40, -30, -25 and -20 dBm per tone, transistors | at least -3 | 2.78 | dBm | tt | 2.78 | 2.78 | met |
| wake-up from rx_en at code 2, the lowest best code of any process corner's trim, supply current within 1% and M3's gate within 1 mV | at most 2 | 1.26 | us | ss_hot code=2 | 0.865 | 1.26 | met on the schematic |
