| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bitline signal of a stored one | at least 100 | 130.1 | mV |
