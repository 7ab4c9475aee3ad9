# Wake probability and latency against amplitude

The code 0x35 at 4 kbit/s, sent at eight start phases against the 32.768 kHz clock, at 1.2 V and 27 C with each corner's trimmed code. The probability is the share of the eight frames that raised `wake` once. The latency runs from the end of the last bit to the rising edge of `wake`. The model's rectifier halves stop at their bounds, but the model has no offset servo, so it does not show the transistor receiver's failures at strong fields (doc/records/strong_field.md).

Made by `make records_model` on 2026-12-25 20:29 UTC with the real-number model and the committed parameter files in `model/`.

| amplitude_mv | tt_wake | tt_latency_us | slow_cold_wake | slow_cold_latency_us | fast_hot_wake | fast_hot_latency_us |
|---|---|---|---|---|---|---|
| 1 | 0.00 | none | 0.00 | none | 0.00 | none |
| 2 | 0.00 | none | 0.00 | none | 0.00 | none |
| 3 | 0.00 | none | 0.00 | none | 0.00 | none |
| 3.5 | 0.00 | none | 0.00 | none | 0.00 | none |
| 4 | 0.00 | none | 0.00 | none | 0.00 | none |
| 4.5 | 1.00 | 333 to 360 | 1.00 | 333 to 360 | 1.00 | 333 to 360 |
| 5 | 1.00 | 318 to 344 | 1.00 | 325 to 352 | 1.00 | 318 to 344 |
| 7 | 1.00 | 337 to 364 | 1.00 | 344 to 371 | 1.00 | 333 to 360 |
| 10 | 1.00 | 356 to 383 | 1.00 | 360 to 387 | 1.00 | 352 to 379 |
| 20 | 1.00 | 390 to 417 | 1.00 | 394 to 421 | 1.00 | 387 to 413 |
| 50 | 1.00 | 253 to 387 | 1.00 | 253 to 371 | 1.00 | 253 to 387 |
| 100 | 1.00 | 249 to 276 | 1.00 | 249 to 276 | 1.00 | 249 to 276 |
