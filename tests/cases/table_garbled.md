# Garbled table for the table reader

| x_v | y_na |
|---|---|
| 1.2 | 0.75 |
| 1.32 | 0.7 5 |
