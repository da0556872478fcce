| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| channel gain \| nine levels | at least 3.92, at most 4.08 | 3.9871 | V/V | slow | 3.9871 | 4.0012 | passed |
