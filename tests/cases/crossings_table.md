| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference spur from the detector and pump bench with the measured oscillator gain | at most -35 | -65.58 | dBc | ss_cold | -65.58 | -65.58 | met on the schematic |
| lowest oscillator frequency: lowest band at the low end of the control window (extracted ring) | at most 850 | 901.2 | MHz | ff_hot | 901.2 | 901.2 | FAIL |
