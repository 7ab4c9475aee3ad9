# File without a table for the table reader

| x_v | y_na |
and no separator line follows the header above.
