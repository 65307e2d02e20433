Table written by `signoff run signoff/lna.toml` (build/signoff/lna/spec/table.md) in the .ci/run of commit a382443 on a clean clone, with HOME unset and the lock's shared folder beside the clone, the design with M3 at 192 um, MD at 2:3 of it, Cex at 7 um square and the low-power mode, every row on the extracted core, copied here unchanged below this line (the .ci/run of 1e2e2dd with nothing beside the clone, that of 6ba5b46 and the run on the working tree of b91f1dc gave the same table). The run ended SIGNOFF OPEN: every row passed except package_mu_stage and lp_package_mu_stage, which stand on the pending list, and the six planted faults were caught. The rx, wake and mode rows carry the kit's standard-cell buffers simulated from their SPICE netlists, so signoff labels them as on the schematic. The whole .ci/run of a382443 took 19 min 34 s (spec 691 s, faults 455 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 across 2.402-2.480 GHz, worst of trim codes 0, 16 and 31 | at least 10 | 11.823 | dB | ss_hot | 11.823 | 14.346 | met |
| noise figure across the band from .noise, worst of codes 0, 16 and 31 | at most 4.5 | 2.9628 | dB | ss_hot | 2.1807 | 2.9628 | met |
| S11 across the band, worst of codes 0, 16 and 31 | at most -8 | -13.094 | dB | ff_hot | -17.604 | -13.094 | met |
| least Edwards-Sinsky mu from 0.1 to 10 GHz, of the amplifier and of M1's stage alone (ports at G1 and D) | at least 1 | 1.0155 |  | ff_cold | 1.0155 | 1.0254 | met |
| IIP3 at the trimmed code, transistors | at least -3 | 13.217 | dBm | tt | 13.217 | 13.217 | met |
| trimmed IIP3 less IIP3 at code 0 (M3 off), transistors | at least 6 | 11.94 | dB | tt | 11.94 | 11.94 | met |
| largest \|model - transistor\| IIP3 at code 0 and at the four codes either side of the best one | at most 1.5 | 0.6408 | dB | tt | 0.6408 | 0.6408 | met |
| IIP3 with the code trimmed at the process corner's 27 C point and held, model | at least -7 | 3.7929 | dBm | ss_hot sample 2 | 3.7929 | 14.056 | met |
| the best code found at the process corner's 27 C point, model | at least 2, at most 29 | 4 | code | ss_hot sample 2 | 4 | 26 | met |
| supply power in receive at code 31, the most, from a transient | at most 10 | 8.4977 | mW | tt | 8.4977 | 8.4977 | met on the schematic |
| the whole circuit enabled amplifies a -25 dBm 2.44 GHz tone into 50 ohm (transient gain) | at least 10 | 13.843 | dB | tt | 13.843 | 13.843 | met on the schematic |
| the same transient gain at every corner | at least 10 | 12.216 | dB | ss_hot | 12.216 | 14.839 | met on the schematic |
| from enable to the supply current within 1% and the M3 gate within 1 mV of final, code 16 | at most 2 | 1.2462 | us | ss_hot | 0.8487 | 1.2462 | met on the schematic |
| failed checks of the control block's self-checking bench | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing DRC and antenna violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 19.616 | ns | tt | 19.616 | 19.616 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.119 | ns | tt | 0.119 | 0.119 | met |
| noise figure across the band, typical | at most 3 | 2.5257 | dB | tt | 2.5257 | 2.5257 | met (stretch) |
| trimmed IIP3, transistors, typical | at least 0 | 13.217 | dBm | tt | 13.217 | 13.217 | met (stretch) |
| change of M1's current with IREF fed from a kit PMOS mirror instead of an ideal source, code 0 | at least -2, at most 2 | 0.81536 | % | ff_cold | -0.32423 | 0.81536 | met |
| worst recovery slack of the synchronised reset at the slow and fast corners with a 5% derate | at least 0 | 29.747 | ns | tt | 29.747 | 29.747 | met |
| worst removal slack of the synchronised reset at the slow and fast corners with a 5% derate | at least 0 | 0.209 | ns | tt | 0.209 | 0.209 | met |
| S21 in the band on bond wires, codes 0, 16 and 31, with 1 dB over the ideal bench's limit | at least 11 | 11.913 | dB | ss_hot | 11.913 | 14.606 | met |
| NF in the band on bond wires, codes 0, 16 and 31 | at most 4.5 | 2.7617 | dB | ss_hot | 1.9818 | 2.7617 | met |
| S11 in the band on bond wires, codes 0, 16 and 31 | at most -8 | -11.641 | dB | ff_hot | -15.088 | -11.641 | met |
| peak supply impedance at the VDD pad on bond wires, 0.1 to 10 GHz, codes 0, 16 and 31 | at most 10 | 7.7329 | ohm | ff_cold | 4.8431 | 7.7329 | met |
| mu of the amplifier on bond wires, 0.1 to 40 GHz | at least 1 | 1.0034 |  | ss_hot | 1.0034 | 1.0053 | met |
| mu of M1's stage on bond wires, ports on the board ground, 0.1 to 10 GHz | at least 1 | 0.8468 |  | ff_cold | 0.8468 | 0.904 | missed |
| mu of M1's stage on bond wires, input port on the board ground, output port on the chip ground, 0.1 to 10 GHz | at least 1 | 1.0156 |  | ff_cold | 1.0156 | 1.027 | met |
| least IIP3 at the trimmed code at -40, -30, -25 and -20 dBm per tone, transistors | at least -3 | 0.6142 | dBm | tt | 0.6142 | 0.6142 | met |
| wake-up from rx_en at code 4, the lowest best code of any process corner's trim and mismatch sample, supply current within 1% and M3's gate within 1 mV | at most 2 | 1.2462 | us | ss_hot code=4 | 0.8477 | 1.2462 | met on the schematic |
| supply power in low-power receive at the mode's trimmed code of the typical corner, IREF included | at most 3 | 2.9454 | mW | tt code=9 lp=1 | 2.9454 | 2.9454 | met |
| S21 in the band in low-power receive, 50 ohm ports, codes 0, 16 and 31 | at least 8 | 8.1677 | dB | ss_hot lp=1 | 8.1677 | 10.096 | met |
| NF in the band in low-power receive, codes 0, 16 and 31 | at most 4.5 | 3.6307 | dB | ss_hot lp=1 | 2.6382 | 3.6307 | met |
| S11 in the band in low-power receive, codes 0, 16 and 31 | at most -8 | -11.555 | dB | ff_hot lp=1 | -16.038 | -11.555 | met |
| mu of M1's stage in low-power receive, 50 ohm ports, 0.1 to 10 GHz | at least 1 | 1.0147 |  | ff_cold lp=1 | 1.0147 | 1.0275 | met |
| S21 in the band in low-power receive on bond wires, codes 0, 16 and 31 | at least 8 | 8.2469 | dB | ss_hot lp=1 | 8.2469 | 10.307 | met |
| NF in the band in low-power receive on bond wires, codes 0, 16 and 31 | at most 4.5 | 3.4577 | dB | ss_hot lp=1 | 2.4514 | 3.4577 | met |
| S11 in the band in low-power receive on bond wires, codes 0, 16 and 31 | at most -8 | -10.032 | dB | ff_hot lp=1 | -13.195 | -10.032 | met |
| mu of the amplifier in low-power receive on bond wires, 0.1 to 40 GHz | at least 1 | 1.0038 |  | ss_hot lp=1 | 1.0038 | 1.0059 | met |
| mu of M1's stage in low-power receive on bond wires, ports on the board ground, 0.1 to 10 GHz | at least 1 | 0.8898 |  | ff_cold lp=1 | 0.8898 | 0.9519 | missed |
| IIP3 in low-power receive at the mode's trimmed code, two-tone search on transistors | at least -7 | 9.1892 | dBm | tt lp=1 | 9.1892 | 9.1892 | met |
| held IIP3 in low-power receive, model, the mode's code trimmed at the process corner's 27 C point | at least -7 | 1.6195 | dBm | ff_cold lp=1 | 1.6195 | 7.283 | met |
| wake-up from rx_en into low-power receive at the mode's lowest best code, supply current within 1%, VB3 and G3 within 1 mV | at most 1.5 | 1.3208 | us | ss_hot code=7 lp=1 | 0.9324 | 1.3208 | met on the schematic |
| receive mode change while receiving, into low-power (lp 1) and back to full (lp 0), at each mode's lowest best code, supply current within 1%, VB3 and G3 within 1 mV | at most 1.5 | 0.4834 | us | ss_hot code=4 code_lp=7 lp=1 | 0.1717 | 0.4834 | met on the schematic |
