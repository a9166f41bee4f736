| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal gain of the short bench | at least 10 | 8.25 | dB | fast_hot_lv | 8.25 | 21.5 | unmet on the schematic |
| supply power of the short bench | at most 5 | 27.053 | mW | slow_cold_hv | 16.2 | 27.053 | unmet on the schematic |
