# Wake probability and latency against amplitude

The code 0x35 at 4 kbit/s, sent at eight start phases against the 32.768 kHz clock, at 1.2 V and 27 C with each corner's trimmed code. The probability is the share of the eight frames that raised `wake` once. The latency runs from the end of the last bit to the rising edge of `wake`. The model's rectifier halves stop at their bounds, but the model has no offset servo, so it does not show the transistor receiver's failures at strong fields (doc/records/strong_field.md).

Made by `make records_model` on 2026-12-25 02:23 UTC with the real-number model and the committed parameter files in `model/`.

| amplitude_mv | tt_wake | tt_latency_us | slow_cold_wake | slow_cold_latency_us | fast_hot_wake | fast_hot_latency_us |
|---|---|---|---|---|---|---|
| 1 | 0.00 | none | 0.00 | none | 0.00 | none |
| 2 | 0.00 | none | 0.00 | none | 0.00 | none |
| 3 | 0.00 | none | 0.00 | none | 0.00 | none |
| 3.5 | 0.00 | none | 0.00 | none | 0.00 | none |
| 4 | 1.00 | 62 to 89 | 1.00 | 28 to 55 | 1.00 | 58 to 85 |
| 4.5 | 1.00 | -33 to -6 | 1.00 | -33 to -6 | 1.00 | -33 to -6 |
| 5 | 1.00 | -56 to -29 | 1.00 | -60 to -33 | 1.00 | -60 to -33 |
| 7 | 1.00 | -83 to -56 | 1.00 | -79 to -52 | 1.00 | -87 to -60 |
| 10 | 1.00 | -64 to -37 | 1.00 | -60 to -33 | 1.00 | -67 to -41 |
| 20 | 1.00 | -29 to -3 | 1.00 | -26 to 1 | 1.00 | -33 to -6 |
| 50 | 1.00 | 16 to 43 | 1.00 | 24 to 51 | 1.00 | 13 to 39 |
| 100 | 1.00 | 51 to 78 | 1.00 | 58 to 85 | 1.00 | 51 to 78 |
