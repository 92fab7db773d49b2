| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bits received in error at the far end, transistors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| far-end eye height at 10 Gb/s, unequalised, over the PRBS7 lane run, transistors | at least 120 | 123.456 | mV | ss | 123.456 | 123.456 | met on the schematic |
| far-end eye height at 10 Gb/s, unequalised, over the PRBS7 lane run, transistors | at least 120 | 131.313 | mV | ss temp=-20 | 131.313 | 131.313 | met on the schematic |
| energy per bit at 10 Gb/s from both rails, transistors | at most 22 | 14.142 | pJ/bit | tt | 14.142 | 14.142 | met on the schematic |
| energy per bit at 10 Gb/s from both rails, transistors | at most 15 | 14.142 | pJ/bit | tt | 14.142 | 14.142 | met on the schematic (stretch) |
| cold training from start to ready, model with this corner's block parameters | at most 20 | 2.75 | us | ff | 2.25 | 2.75 | met on the schematic |
| 20-80% rise at the pad with the stored 10 Gb/s code, extracted driver | at least 0.2, at most 0.4 | 0.3592 | UI | ss | 0.2653 | 0.3592 | met on the schematic |
| untrimmed offset of filter, preamp and StrongARM in ps of even/odd mismatch, worst of the mismatch samples | at most 2 | 1.732 | ps | tt sample 2 | 0.5 | 1.732 | met on the schematic |
| power from both rails in idle, transistors | at most 4 | 4.6692 | mW | ff | 2.7182 | 4.6692 | missed on the schematic (stretch) |
