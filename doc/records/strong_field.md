# Strong-field frames

The wake frame of code 0x35 is sent at 20, 30, 50, 100 mV peak across the tank at each corner, every analog cell simulated from its schematic. The sign-off rows simulate the squarer and rect\_mirror from their extracted layouts, so these frames differ from them in those two cells. Each corner is trimmed at its process, 1.2 V and 27 C by the wake testbench's own nearest-code search, which runs once with the weakest frame, and the stronger frames take its code. A frame is decoded when `wake` rises exactly once, at most 2000 us after the end of the last bit. The `det` timing refers to the first burst of field (bits 5 and 4), and none means that the edge did not come before the run ends 2 ms after the frame. The runs took 64 CPU minutes.

Made by `make records_strong` on 2026-12-25 20:44 UTC from the schematics.

| corner | amplitude_mv | trim_code | wakes | latency_us | det_rise_us | det_fall_us | decoded |
|---|---|---|---|---|---|---|---|
| tt | 20 | 6 | 1 | 453.508 | 40.9903 | 154.996 | yes |
| tt | 30 | 6 | 1 | 300.92 | 33.3215 | 205.24 | yes |
| tt | 50 | 6 | 0 | none | 25.7655 | 1349.02 | no |
| tt | 100 | 6 | 0 | none | 20.2139 | 1906.3 | no |
| slow_cold | 20 | 5 | 1 | 453.508 | 37.7066 | 157.292 | yes |
| slow_cold | 30 | 5 | 1 | 270.402 | 29.2779 | 250.46 | yes |
| slow_cold | 50 | 5 | 0 | none | 23.5404 | 1409.78 | no |
| slow_cold | 100 | 5 | 0 | none | 17.6464 | 2091 | no |
| fast_hot | 20 | 6 | 1 | 422.99 | 48.5651 | 137.584 | yes |
| fast_hot | 30 | 6 | 1 | 453.508 | 39.925 | 167.247 | yes |
| fast_hot | 50 | 6 | 0 | none | 31.9117 | 1264.56 | no |
| fast_hot | 100 | 6 | 0 | none | 25.9082 | 1675.27 | no |

The strongest field that decodes at every corner is 30 mV peak. Not decoded: tt/50, tt/100, slow_cold/50, slow_cold/100, fast_hot/50, fast_hot/100 (corner/mV).
