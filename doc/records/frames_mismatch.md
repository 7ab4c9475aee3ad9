# Wake frames on mismatch samples

The 10 mV and 3 mV frames of code 0x35 are sent to 30 fixed-seed mismatch samples (MOS, resistor and capacitor mismatch) at tt, 1.2 V and 27 C. Every sample takes code 6, which the nearest-code search chose at the typical process without mismatch, because the trim is set once for each process corner and each die's own gain error reaches the threshold untrimmed. Every 10 mV sample must wake within 2000 us of the last bit, and no 3 mV sample may wake. No sample missed.

Made by `make frames_mismatch` on 2026-12-24 17:16 UTC from the schematics.

| seed | trim_code | latency_10mv_us | wakes_10mv | wakes_3mv | status |
|---|---|---|---|---|---|
| 1 | 6 | -4.25674 | 1 | 0 | met |
| 2 | 6 | -4.25863 | 1 | 0 | met |
| 3 | 6 | -4.25808 | 1 | 0 | met |
| 4 | 6 | -4.25922 | 1 | 0 | met |
| 5 | 6 | -4.25723 | 1 | 0 | met |
| 6 | 6 | -4.25861 | 1 | 0 | met |
| 7 | 6 | -4.24938 | 1 | 0 | met |
| 8 | 6 | -34.7736 | 1 | 0 | met |
| 9 | 6 | -4.25736 | 1 | 0 | met |
| 10 | 6 | -34.7736 | 1 | 0 | met |
| 11 | 6 | -4.25813 | 1 | 0 | met |
| 12 | 6 | -4.25734 | 1 | 0 | met |
| 13 | 6 | -4.25769 | 1 | 0 | met |
| 14 | 6 | -34.7736 | 1 | 0 | met |
| 15 | 6 | -34.7736 | 1 | 0 | met |
| 16 | 6 | -4.25786 | 1 | 0 | met |
| 17 | 6 | -4.25174 | 1 | 0 | met |
| 18 | 6 | -4.24991 | 1 | 0 | met |
| 19 | 6 | -34.7736 | 1 | 0 | met |
| 20 | 6 | -4.25859 | 1 | 0 | met |
| 21 | 6 | -4.25802 | 1 | 0 | met |
| 22 | 6 | -4.25832 | 1 | 0 | met |
| 23 | 6 | -4.25756 | 1 | 0 | met |
| 24 | 6 | -4.25604 | 1 | 0 | met |
| 25 | 6 | -4.25813 | 1 | 0 | met |
| 26 | 6 | -4.25416 | 1 | 0 | met |
| 27 | 6 | -4.25734 | 1 | 0 | met |
| 28 | 6 | -34.7736 | 1 | 0 | met |
| 29 | 6 | -4.25734 | 1 | 0 | met |
| 30 | 6 | -4.25876 | 1 | 0 | met |
