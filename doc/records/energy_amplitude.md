# Energy against input amplitude

The filtered energy at the comparator's input for a steady carrier at tt, 1.2 V and 27 C, from the transistor front end (`benches/energy_amplitude.sp` through `signoff sim`, the squarer and rect_mirror extracted and every other cell from its schematic) and from the model with `model/params_tt.txt`.

Made by `make records_model` on 2026-12-25 20:35 UTC with the real-number model and the committed parameter files in `model/`.

| amplitude_mv | transistors_na | model_na |
|---|---|---|
| 2 | 1.77296 | 1.834 |
| 3 | 3.0076 | 3.342 |
| 4 | 5.11128 | 5.648 |
| 5 | 8.19199 | 8.741 |
| 7 | 16.3316 | 17.21 |
| 10 | 33.0478 | 35.09 |
| 15 | 74.0042 | 77.12 |
| 20 | 121.84 | 133.9 |
| 30 | 188.415 | 269.5 |
