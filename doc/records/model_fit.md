# Model fit

The model bench fits the real-number model to block runs at each corner's process, 1.2 V and 27 C, and compares it with the transistor front end at a steady 5 mV and 10 mV carrier at the corner's supply and temperature. The squarer and rect_mirror are simulated from their extracted layouts and every other cell from its schematic, as in CI. The thresholds in mV are the model's, trimmed at 1.2 V and 27 C and held over 1.08 to 1.32 V and 0 to 70 C.

Made by `make model_params` on 2026-12-25 02:14 UTC, which also writes `model/params_CORNER.txt`.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim_code | 5 | 4 | 5 |
| energy_error_pct | 6.701 | 13.693 | 5.410 |
| energy_model_5mv_na | 8.741 | 7.9366 | 8.4278 |
| energy_transistors_5mv_na | 8.192 | 6.9808 | 8.4844 |
| energy_model_10mv_na | 35.095 | 32.121 | 30.796 |
| energy_transistors_10mv_na | 33.048 | 29.8 | 29.215 |
| threshold_min_mv | 3.7042 | 3.6410 | 3.6422 |
| threshold_max_mv | 4.3366 | 4.1878 | 4.4710 |
| tank_loading | 0.99979 | 0.99967 | 0.99976 |
| pair_gain_4mv_na_per_mv | 3.4108 | 3.2484 | 3.4864 |
| pair_gain_10mv_na_per_mv | 3.2302 | 3.22 | 3.2069 |
| pair_gain_100mv_na_per_mv | 2.101 | 2.1396 | 2.0519 |
| rect_gain | 0.91707 | 0.84667 | 0.98739 |
| rect_dead_na | 1.3816 | 0.76401 | 1.7216 |
| square_gain_12n | 0.79019 | 0.8088 | 0.78194 |
| threshold_0_na | 3.1216 | 2.919 | 3.5292 |
| threshold_4_na | 5.1958 | 4.8628 | 5.8293 |
| threshold_7_na | 6.7464 | 6.3208 | 7.5179 |
