| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest oscillator frequency | at most 850 | 560.82 | MHz | tt | 430.36 | 560.82 | met on the schematic |
| largest departure of adjacent output phases from 90 degrees | at most 5 |  | deg |  |  |  | not measured |
| shortest output high or low time while the output is enabled | at least 40 |  | % |  |  |  | not measured |
| shortest output high or low time through a 1% step | at least 40 |  | % |  |  |  | not measured |
| shortest output high or low time through reference loss | at least 40 |  | % |  |  |  | not measured |
| shortest output high or low time from lock into band search | at least 40 |  | % |  |  |  | not measured |
| integrated jitter | at most 15 | 57.69 | ps | ss | 57.69 | 57.69 | missed on the schematic |
| jitter_stretch | at most 12 | 57.69 | ps | ss | 57.69 | 57.69 | missed on the schematic (stretch) |
| supply power in lock | at most 70 | 4.895 | mW | tt | 4.895 | 4.895 | met on the schematic |
| logic_power | at most 70 |  | mW |  |  |  | not measured |
| lock error at every corner | at most 100 |  | ps |  |  |  | not measured |
| miscounted divisions | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
