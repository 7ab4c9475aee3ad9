# Known table for the table reader

Test input for `scripts/datasheet_plots.tcl`. The line below is not a table.

a | b

| corner | x_v | label | y_na |
|---|:---:|---|---:|
| tt | 1.2 | typical | 0.75 |
| slow_cold | 1.08 | low | -2.5e-1 |

| x_v | y_na |
|---|---|
| 9 | 9 |
