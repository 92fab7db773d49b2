| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 20-80% rise at the pad with the stored 10 Gb/s code, extracted driver alone | at least 0.2, at most 0.4 | 0.2111 | UI | ff | 0.2111 | 0.3888 | met |
