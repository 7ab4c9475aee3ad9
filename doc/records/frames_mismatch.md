# Wake frames on mismatch samples

The 10 mV and 3 mV frames of code 0x35 are sent to 30 fixed-seed mismatch samples (MOS, resistor and capacitor mismatch) at tt, 1.2 V and 27 C. Every sample takes code 0, which the nearest-code search chose at the typical process without mismatch, because the trim is set once for each process corner and each die's own gain error reaches the threshold untrimmed. Every 10 mV sample must wake within 2000 us of the last bit, and no 3 mV sample may wake. No sample missed.

Made by `make frames_mismatch` on 2026-12-24 04:53 UTC from the schematics.

| seed | trim_code | latency_10mv_us | wakes_10mv | wakes_3mv | status |
|---|---|---|---|---|---|
| 1 | 0 | -4.25171 | 1 | 0 | met |
| 2 | 0 | -4.25734 | 1 | 0 | met |
| 3 | 0 | -4.25604 | 1 | 0 | met |
| 4 | 0 | -4.25604 | 1 | 0 | met |
| 5 | 0 | -4.25604 | 1 | 0 | met |
| 6 | 0 | -4.25604 | 1 | 0 | met |
| 7 | 0 | -4.25604 | 1 | 0 | met |
| 8 | 0 | -4.25604 | 1 | 0 | met |
| 9 | 0 | -4.25604 | 1 | 0 | met |
| 10 | 0 | -34.7736 | 1 | 0 | met |
| 11 | 0 | -4.25604 | 1 | 0 | met |
| 12 | 0 | -34.7736 | 1 | 0 | met |
| 13 | 0 | -34.7736 | 1 | 0 | met |
| 14 | 0 | -4.25604 | 1 | 0 | met |
| 15 | 0 | -34.7736 | 1 | 0 | met |
| 16 | 0 | -4.25674 | 1 | 0 | met |
| 17 | 0 | -34.7736 | 1 | 0 | met |
| 18 | 0 | -4.25604 | 1 | 0 | met |
| 19 | 0 | -4.25604 | 1 | 0 | met |
| 20 | 0 | -4.25877 | 1 | 0 | met |
| 21 | 0 | -4.25914 | 1 | 0 | met |
| 22 | 0 | -4.25604 | 1 | 0 | met |
| 23 | 0 | -4.25604 | 1 | 0 | met |
| 24 | 0 | -4.25604 | 1 | 0 | met |
| 25 | 0 | -4.24938 | 1 | 0 | met |
| 26 | 0 | -4.25604 | 1 | 0 | met |
| 27 | 0 | -4.25843 | 1 | 0 | met |
| 28 | 0 | -34.7736 | 1 | 0 | met |
| 29 | 0 | -4.25604 | 1 | 0 | met |
| 30 | 0 | -4.25604 | 1 | 0 | met |
