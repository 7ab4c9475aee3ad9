# Test table for the energy plot

The energy follows 0.45 nA per mV squared of amplitude, and the model column reads 5% high.

Made by hand as a test input for the plot generator, not from a simulation.

| amplitude_mv | transistors_na | model_na |
|---|---|---|
| 3 | 4.05 | 4.2525 |
| 5 | 11.25 | 11.8125 |
| 10 | 45 | 47.25 |
| 30 | 405 | 425.25 |
| 100 | 4500 | 4725 |
