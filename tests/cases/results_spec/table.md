| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency of the \|H\| minimum at mid code 16, untrimmed; extracted once the core is drawn | at least 54, at most 66 | 60.56 | Hz | tt | 60.56 | 60.56 | met on the schematic |
| testmode_error_vin20_mismatch at slow_cold and fast_hot (the project's own row) | at least -0.5, at most 0.5 | -0.6145 | % | slow_cold sample 10 | -0.6145 | 0.4227 | missed on the schematic |
