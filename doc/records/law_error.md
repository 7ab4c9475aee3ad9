# Squarer law error against Iin

The extracted squarer and rect\_mirror are swept at each corner by the core configuration's own row (`signoff sim signoff/rubberwake_core.toml squarer_law --corner CORNER`, `benches/core_law.sp`), with Iref at 10 nA. Each point's error is its deviation from Iout = Iin²/Iref after the minimax gain normalisation of `scripts/law_error.tcl`, in percent of the normalised law, and the largest one at each corner is the row's error_pct. The error is taken with the current that reaches the squarer, while iin\_na is the current driven into the mirror's input. The sweep runs a little past 5 to 40 nA, and every point counts in the row, whose limit in the specification is 5%.

Made by `make law_error` on 2026-12-24 23:03 UTC from the squarer and rect\_mirror extracted by signoff from `make layout`.

| iin_na | tt_pct | slow_cold_pct | fast_hot_pct |
|---|---|---|---|
| 4.6 | 0.496 | 3.360 | 0.644 |
| 5.5 | 0.512 | 3.332 | 0.390 |
| 6.4 | 0.537 | 3.305 | 0.272 |
| 7.3 | 0.561 | 3.268 | 0.207 |
| 8.2 | 0.599 | 3.236 | 0.182 |
| 9.1 | 0.637 | 3.198 | 0.172 |
| 10.0 | 0.673 | 3.154 | 0.172 |
| 10.9 | 0.708 | 3.104 | 0.178 |
| 11.8 | 0.741 | 3.048 | 0.187 |
| 12.7 | 0.770 | 2.986 | 0.197 |
| 13.6 | 0.796 | 2.918 | 0.209 |
| 14.5 | 0.818 | 2.843 | 0.220 |
| 15.4 | 0.837 | 2.762 | 0.231 |
| 16.3 | 0.851 | 2.674 | 0.241 |
| 17.2 | 0.861 | 2.580 | 0.250 |
| 18.1 | 0.867 | 2.480 | 0.257 |
| 19.0 | 0.869 | 2.372 | 0.262 |
| 19.9 | 0.866 | 2.258 | 0.266 |
| 20.8 | 0.858 | 2.136 | 0.267 |
| 21.7 | 0.846 | 2.008 | 0.265 |
| 22.6 | 0.830 | 1.873 | 0.261 |
| 23.5 | 0.809 | 1.730 | 0.255 |
| 24.4 | 0.783 | 1.580 | 0.246 |
| 25.3 | 0.752 | 1.422 | 0.234 |
| 26.2 | 0.717 | 1.257 | 0.219 |
| 27.1 | 0.677 | 1.084 | 0.201 |
| 28.0 | 0.633 | 0.904 | 0.181 |
| 28.9 | 0.584 | 0.716 | 0.157 |
| 29.8 | 0.530 | 0.520 | 0.130 |
| 30.7 | 0.471 | 0.317 | 0.101 |
| 31.6 | 0.407 | 0.105 | 0.068 |
| 32.5 | 0.339 | -0.114 | 0.032 |
| 33.4 | 0.265 | -0.342 | -0.007 |
| 34.3 | 0.187 | -0.577 | -0.049 |
| 35.2 | 0.104 | -0.820 | -0.094 |
| 36.1 | 0.016 | -1.071 | -0.142 |
| 37.0 | -0.078 | -1.330 | -0.194 |
| 37.9 | -0.176 | -1.596 | -0.249 |
| 38.8 | -0.279 | -1.871 | -0.307 |
| 39.7 | -0.387 | -2.153 | -0.368 |
| 40.6 | -0.500 | -2.443 | -0.432 |
| 41.5 | -0.618 | -2.741 | -0.500 |
| 42.4 | -0.741 | -3.047 | -0.570 |
| 43.3 | -0.869 | -3.360 | -0.644 |
