# Power-up record

The rail ramps from 0 V to the corner's supply in 10 us at zero input, so the filter capacitor starts discharged. The bias is sunk by a kit nMOS mirror with a 50 nA reference, each corner runs at code 0 (the lowest threshold) and at the code that the trim search of the wake benches picks there, the clock starts 10 us after the ramp and reset is released at 50 us. Each run lasts 2.5 ms. A run passes when `det` never rises above half the rail and `wake` never rises. The energy figures are read from the `iemon` copy.

Made by `make powerup` on 2026-12-25 06:41 UTC from the schematics.

| corner | process | temp_c | vdd_v | passives | code | status | det_high_us | det_peak_v | wakes | energy_peak_na | energy_final_na |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.2 | typ | 0 | ok | 0 | 0.0017844 | 0 | 1.05488 | 1.0545 |
| tt | tt | 27 | 1.2 | typ | 4 | ok | 0 | 0.00178448 | 0 | 1.05488 | 1.0545 |
| slow_cold | ss | 0 | 1.08 | wcs | 0 | ok | 0 | 0.00251497 | 0 | 1.03957 | 1.03929 |
| slow_cold | ss | 0 | 1.08 | wcs | 2 | ok | 0 | 0.00251527 | 0 | 1.03957 | 1.03929 |
| fast_hot | ff | 70 | 1.32 | bcs | 0 | ok | 0 | 0.00194286 | 0 | 2.96638 | 1.98152 |
| fast_hot | ff | 70 | 1.32 | bcs | 5 | ok | 0 | 0.00194273 | 0 | 2.96676 | 1.98152 |
