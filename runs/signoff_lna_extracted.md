Table written by `signoff run signoff/lna.toml` (build/signoff/lna/spec/table.md) in the .ci/run of commit 1335523 on a clean clone, with HOME unset and nothing beside the clone (the run of 7e49619 gave the same table), every row on the extracted core, copied here unchanged below this line. The run ended SIGNOFF OPEN: every row passed except package_mu_stage, which stands on the pending list, and the five planted faults were caught. The rx and wake rows carry the kit's standard-cell buffers simulated from their SPICE netlists, so signoff labels them as on the schematic. The whole .ci/run of 1335523 took 17 min 36 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 across 2.402-2.480 GHz, worst of trim codes 0, 16 and 31 | at least 10 | 11.184 | dB | ss_hot | 11.184 | 13.863 | met |
| noise figure across the band from .noise, worst of codes 0, 16 and 31 | at most 4.5 | 3.0598 | dB | ss_hot | 2.2328 | 3.0598 | met |
| S11 across the band, worst of codes 0, 16 and 31 | at most -8 | -15.433 | dB | ff_hot | -21.4 | -15.433 | met |
| least Edwards-Sinsky mu from 0.1 to 10 GHz, of the amplifier and of M1's stage alone (ports at G1 and D) | at least 1 | 1.0149 |  | ff_cold | 1.0149 | 1.0247 | met |
| IIP3 at the trimmed code, transistors | at least -3 | 16.763 | dBm | tt | 16.763 | 16.763 | met |
| trimmed IIP3 less IIP3 at code 0 (M3 off), transistors | at least 6 | 14.875 | dB | tt | 14.875 | 14.875 | met |
| largest \|model - transistor\| IIP3 at code 0 and at the four codes either side of the best one | at most 1.5 | 0.6388 | dB | tt | 0.6388 | 0.6388 | met |
| IIP3 with the code trimmed at the process corner's 27 C point and held, model | at least -7 | 4.7816 | dBm | ss_hot sample 1 | 4.7816 | 15.955 | met |
| the best code found at the process corner's 27 C point, model | at least 2, at most 29 | 6 | code | ss_hot sample 3 | 6 | 25 | met |
| supply power in receive at code 31, the most, from a transient | at most 10 | 8.2977 | mW | tt | 8.2977 | 8.2977 | met on the schematic |
| the whole circuit enabled amplifies a -25 dBm 2.44 GHz tone into 50 ohm (transient gain) | at least 10 | 13.301 | dB | tt | 13.301 | 13.301 | met on the schematic |
| the same transient gain at every corner | at least 10 | 11.563 | dB | ss_hot | 11.563 | 14.329 | met on the schematic |
| from enable to the supply current within 1% and the M3 gate within 1 mV of final, code 16 | at most 2 | 1.2611 | us | ss_hot | 0.8665 | 1.2611 | met on the schematic |
| failed checks of the control block's self-checking bench | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing DRC and antenna violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 20.34 | ns | tt | 20.34 | 20.34 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.124 | ns | tt | 0.124 | 0.124 | met |
| noise figure across the band, typical | at most 3 | 2.5819 | dB | tt | 2.5819 | 2.5819 | met (stretch) |
| trimmed IIP3, transistors, typical | at least 0 | 16.763 | dBm | tt | 16.763 | 16.763 | met (stretch) |
| change of M1's current with IREF fed from a kit PMOS mirror instead of an ideal source, code 0 | at least -2, at most 2 | 0.7979 | % | ff_cold | -0.32263 | 0.7979 | met |
| worst recovery slack of the synchronised reset at the slow and fast corners with a 5% derate | at least 0 | 29.834 | ns | tt | 29.834 | 29.834 | met |
| worst removal slack of the synchronised reset at the slow and fast corners with a 5% derate | at least 0 | 0.184 | ns | tt | 0.184 | 0.184 | met |
| S21 in the band on bond wires, codes 0, 16 and 31, with 1 dB over the ideal bench's limit | at least 11 | 11.345 | dB | ss_hot | 11.345 | 14.142 | met |
| NF in the band on bond wires, codes 0, 16 and 31 | at most 4.5 | 2.8387 | dB | ss_hot | 2.0276 | 2.8387 | met |
| S11 in the band on bond wires, codes 0, 16 and 31 | at most -8 | -13.668 | dB | ff_hot | -23.025 | -13.668 | met |
| peak supply impedance at the VDD pad on bond wires, 0.1 to 10 GHz, codes 0, 16 and 31 | at most 10 | 7.7387 | ohm | ff_cold | 4.8439 | 7.7387 | met |
| mu of the amplifier on bond wires, 0.1 to 40 GHz | at least 1 | 1.0034 |  | ss_hot | 1.0034 | 1.0053 | met |
| mu of M1's stage on bond wires, ports on the board ground, 0.1 to 10 GHz | at least 1 | 0.8689 |  | ff_cold | 0.8689 | 0.924 | missed |
| mu of M1's stage on bond wires, input port on the board ground, output port on the chip ground, 0.1 to 10 GHz | at least 1 | 1.0149 |  | ff_cold | 1.0149 | 1.0261 | met |
| least IIP3 at the trimmed code at -40, -30, -25 and -20 dBm per tone, transistors | at least -3 | 2.5954 | dBm | tt | 2.5954 | 2.5954 | met |
| wake-up from rx_en at code 5, the lowest best code of any process corner's trim and mismatch sample, supply current within 1% and M3's gate within 1 mV | at most 2 | 1.2611 | us | ss_hot code=5 | 0.8656 | 1.2611 | met on the schematic |
