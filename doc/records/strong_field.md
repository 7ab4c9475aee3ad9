# Strong-field frames

The wake frame of code 0x35 is sent at 20, 30, 50, 100 mV peak across the tank at each corner, every analog cell simulated from its schematic. The sign-off rows simulate the squarer and rect\_mirror from their extracted layouts, so these frames differ from them in those two cells. Each corner is trimmed at its process, 1.2 V and 27 C by the wake testbench's own nearest-code search, which runs once with the weakest frame, and the stronger frames take its code. A frame is decoded when `wake` rises exactly once, at most 2000 us after the end of the last bit. The `det` timing refers to the first burst of field (bits 5 and 4), and none means that the edge did not come before the run ends 300 us after the frame. The runs took 67 CPU minutes.

Made by `make records_strong` on 2026-12-24 23:48 UTC from the schematics.

| corner | amplitude_mv | trim_code | wakes | latency_us | det_rise_us | det_fall_us | decoded |
|---|---|---|---|---|---|---|---|
| tt | 20 | 6 | 1 | 26.2615 | 38.7471 | 155.206 | yes |
| tt | 30 | 6 | 1 | 87.2967 | 31.0895 | 205.465 | yes |
| tt | 50 | 6 | 0 | none | 23.5558 | none | no |
| tt | 100 | 6 | 0 | none | 18.0086 | none | no |
| slow_cold | 20 | 5 | 1 | 26.2618 | 36.0612 | 156.921 | yes |
| slow_cold | 30 | 5 | 0 | none | 27.6627 | 250.73 | no |
| slow_cold | 50 | 5 | 0 | none | 22.0527 | none | no |
| slow_cold | 100 | 5 | 0 | none | 15.8294 | none | no |
| fast_hot | 20 | 6 | 1 | -4.25928 | 43.6524 | 139.276 | yes |
| fast_hot | 30 | 6 | 1 | 26.2615 | 35.0648 | 168.911 | yes |
| fast_hot | 50 | 6 | 0 | none | 27.1194 | 1266.1 | no |
| fast_hot | 100 | 6 | 0 | none | 21.1236 | none | no |

The strongest field that decodes at every corner is 20 mV peak. Not decoded: tt/50, tt/100, slow_cold/30, slow_cold/50, slow_cold/100, fast_hot/50, fast_hot/100 (corner/mV).
