| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| channel gain \| nine levels | at least 3.92, at most 4.08 | 3.9871 | V/V | slow | 3.9871 | 4.0012 | met on the schematic |
| input-referred noise estimate | at most 250 | 190.25 | uV rms | slow temp=85 | 131.5 | 190.25 | met on the schematic |
| input-referred noise estimate, stretch | at most 180 | 190.25 | uV rms | slow temp=85 | 131.5 | 190.25 | missed on the schematic (stretch) |
| model against transistors | at most 2 |  | mV |  |  |  | not measured |
