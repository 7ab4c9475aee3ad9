# Threshold against trim code

The input amplitude at which `det` first rises on a slow ramp, for each trim code at the corner's process, 1.2 V, 27 C and 50 nA of bias.

Made by `make records_model` on 2026-12-25 20:25 UTC with the real-number model and the committed parameter files in `model/`.

| code | tt_mv | slow_cold_mv | fast_hot_mv |
|---|---|---|---|
| 0 | 2.85643 | 2.84323 | 2.93417 |
| 1 | 3.11383 | 3.13437 | 3.16077 |
| 2 | 3.34703 | 3.39397 | 3.37783 |
| 3 | 3.55823 | 3.63083 | 3.56703 |
| 4 | 3.75697 | 3.84790 | 3.76430 |
| 5 | 3.93883 | 4.05030 | 3.92783 |
| 6 | 4.11190 | 4.24023 | 4.09137 |
| 7 | 4.27323 | 4.41917 | 4.23803 |
