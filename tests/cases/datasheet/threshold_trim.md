# Test table for the trim plot

Each threshold follows the square root of 8 + 2 code, scaled to 4 mV at code 4, 3 at slow_cold and 5 at fast_hot.

Made by hand as a test input for the plot generator, not from a simulation.

| code | tt_mv | slow_cold_mv | fast_hot_mv |
|---|---|---|---|
| 0 | 2.828 | 3.024 | 2.667 |
| 1 | 3.162 | 3.381 | 2.981 |
| 2 | 3.464 | 3.703 | 3.266 |
| 3 | 3.742 | 4.000 | 3.528 |
| 4 | 4.000 | 4.276 | 3.771 |
| 5 | 4.243 | 4.536 | 4.000 |
| 6 | 4.472 | 4.781 | 4.216 |
| 7 | 4.690 | 5.014 | 4.422 |
