| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling of a 0.5 to 1.7 V step to within 0.24 mV | at most 5 | 1.9953 | us | slow_hot | 1.7193 | 1.9953 | met on the schematic |
| Settling in the 2 us mode | at most 2 | 1.9953 | us | slow_hot fast=0 | 1.7193 | 1.9953 | met on the schematic |
| Settling in the 1 us mode | at most 1 | 1.05 | us | slow_hot fast=1 | 0.81 | 1.05 | missed on the schematic |
| INL of a DC sweep from 0.5 to 1.7 V | at most 0.6 | 0.0086835 | mV | slow_hot fast=0 | 0.0049 | 0.0086835 | met on the schematic |
| Phase margin with 15 pF at -40 C | at least 60 | 87.5 | deg | slow_hot cload=15p temp=-40 fast=1 | 87.5 | 91.134 | met on the schematic |
| Phase margin with the gate open at -40 C | at least 45 | 76.5 | deg | slow_hot gate=0 temp=-40 fast=0 | 76.5 | 80 | met on the schematic |
| PD low to RDY | at most 10 | 6.2526 | us | slow_hot fast=0 | 6.2525 | 6.2526 | met on the schematic |
| Settling time of the model against the transistors | at most 10 |  | % |  |  |  | not measured |
| Sequencer bench, failed checks | at most 0 | 0 |  | typical | 0 | 0 | met |
| Offset at 1.1 V with no mismatch | at least -1, at most 1 | -0.61401 | mV | slow_hot | -0.61401 | 0.18023 | met on the schematic |
| Step left on the held load by sleep entry (our own row) | at least -0.24, at most 0.24 | -1.35 | mV | slow_hot fast=0 level=0.5 | -1.35 | 0.08 | missed on the schematic |
