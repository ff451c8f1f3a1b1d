| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 868 MHz | at least 18 | 23 | dB | ss_cold | 23 | 25.5 | met on the schematic |
| gain variation | at most 1.5 | 0.7 | dB | ff_hot vdd=1.32 | 0.2 | 0.7 | met on the schematic |
| ones counted | at least 12, at most 20 | 13 | ones | tt | 13 | 13 | met on the schematic |
| latch offset | at least -40, at most 40 | 21.4 | mV | tt | 21.4 | 21.4 | met on the schematic |
| rejection in every sample | at least 20 | 19 | dB | tt sample 12 | 19 | 40 | missed on the schematic |
| logic bench | at most 0 |  | failures |  |  |  | not measured |
