| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| channel gain \| nine levels | at least 3.92, at most 4.08 | 3.9871 | V/V | slow | 3.9871 | 4.0012 | met on the schematic |
| input-referred noise estimate | at most 250 | 190.25 | uV rms | slow temp=85 | 131.5 | 190.25 | met on the schematic |
| input-referred noise estimate, stretch | at most 180 | 190.25 | uV rms | slow temp=85 | 131.5 | 190.25 | missed on the schematic (stretch) |
| model against transistors | at most 2 |  | mV |  |  |  | not measured |
| column-to-column gain spread | at most 0.001 | 0.00042 |  | tt, sigma/mean of 30 samples | 0.00042 | 0.00042 | met on the schematic |
| bias current of the first against the last column | at most 2 | 1.75 | % | slow temp=85 | 1.4 | 1.75 | met on the schematic |
| bank start-up after the supply ramp | at most 20 |  | us |  |  |  | not measured |
