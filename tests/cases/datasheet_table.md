| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense-enable to 50% of valid data | at most 2 | 1.0785 | ns | ss_cold temp=85 | 0.4451 | 1.0785 | met on the schematic |
| Model sense delay against the extracted transistors | at most 15 |  | % |  |  |  | not measured |
