# Power-up record

The rail ramps from 0 V to the corner's supply in 10 us at zero input, so the filter capacitor starts discharged. The bias is sunk by a kit nMOS mirror with a 50 nA reference, the trim code is 0 (the lowest threshold), the clock starts 10 us after the ramp and reset is released at 50 us. Each run lasts 2.5 ms. A corner passes when `det` never rises above half the rail and `wake` never rises. The energy figures are read from the `iemon` copy.

Made by `make powerup` on 2026-12-24 01:33 UTC from the schematics.

| corner | process | temp_c | vdd_v | passives | status | det_high_us | det_peak_v | wakes | energy_peak_na | energy_final_na |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.2 | typ | failed | 1065.06 | 1.19934 | 0 | 99.0747 | 1.87003 |
| slow_cold | ss | 0 | 1.08 | wcs | failed | 1488.59 | 1.08051 | 0 | 66.884 | 1.49168 |
| fast_hot | ff | 70 | 1.32 | bcs | failed | 2424.92 | 1.29727 | 0 | 100.581 | 22.1561 |
