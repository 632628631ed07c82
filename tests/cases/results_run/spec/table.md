| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bitline signal of a stored one after a 5 us hold | at least 100 | 130.1 | mV | fs_hot | 130.1 | 170.2 | met on the schematic |
| average read power at 50 MHz | at most 150 | 271.6 | uW | tt | 271.6 | 271.6 | missed on the extraction |
