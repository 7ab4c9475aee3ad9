# Start-up records

Each run powers the receiver at zero input with the bias sink of the startup testbench (a kit nMOS mirror behind 100 Mohm and 1 pF). The settling time is counted from the later of the ramp end and the sink turn-on until every bias output stays within 5% of its design ratio to the sink current, the sink within 10% of its 50 nA reference and vcm within 0.2 to 0.4 V. The ready time is the same instant counted from the start of the ramp, and 1e9 means that the cell never settled. A run passes at 1000 us or less.

Made by `make records_startup` on 2026-12-24 01:51 UTC from the schematics.

| case | corner | status | settle_us | ready_us | sink_na | tail | rect | servo | iref | square | filter | compare | vcm_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ms ramp | slow_cold | ok | 0 | 728.021 | 52.6424 | 5.97378 | 0.199136 | 0.407584 | 0.199897 | 0.199135 | 0.0195425 | 0.118019 | 0.38007 |
| sink on 200 us after the 10 us ramp | tt | ok | 157.905 | 367.905 | 51.7201 | 5.98604 | 0.199551 | 0.409614 | 0.20054 | 0.199551 | 0.0197213 | 0.11935 | 0.308131 |
| sink on 200 us after the 10 us ramp | slow_cold | ok | 229.342 | 439.342 | 52.6425 | 5.97379 | 0.199136 | 0.407584 | 0.199897 | 0.199135 | 0.0195426 | 0.118019 | 0.38007 |
| sink on 200 us after the 10 us ramp | fast_hot | ok | 108.53 | 318.53 | 50.235 | 6.00514 | 0.200257 | 0.408875 | 0.201442 | 0.200256 | 0.0195927 | 0.119796 | 0.214295 |
