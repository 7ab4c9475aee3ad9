# Table with a short row for the table reader

| x_v | y_na |
|---|---|
| 1.2 | 0.75 |
| 1.32 |
