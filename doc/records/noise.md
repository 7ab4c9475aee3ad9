# Noise estimate

Every figure here is an estimate from ngspice's .noise analysis at the zero-input operating point. ngspice's devices are silent in transient and .noise linearises the circuit, so the switching of the class-B rectifier is not in these figures.

`benches/noise_frontend.sp` holds the tank (2.7 mH with 106 ohm in series, 600 pF), gm\_pair, the rectifier and rect\_mirror, biased by noiseless bench current sources as in `benches/frontend_tank.sp`, so the bias generator's own noise is left out. The summing node `i1` is held by a noiseless source at the level that the cell settles to with the hold open, as the rectifier's loop holds it while it conducts. The noise of I1 - I2 into that node is referred to the voltage across the tank by the gain at 125 kHz. hold\_residual\_na is the DC current left in the hold. With the hold open, the operating point converged only through ngspice's transient fallback at tt. The coil's share is the difference between runs with and without the noise of its 106 ohm. gain\_us is I1 - I2 per volt across the tank, hold\_v the held level of `i1`, and every density is referred across the tank at 125 kHz.

The tank limits only its own noise, to 6.25 kHz. The noise of the pair and the rectifier reaches the comparator through the envelope filter alone, whose band is wider, so the rms is integrated over the filter's noise bandwidth referred to the carrier (pi times its -3 dB frequency, centred on 125 kHz). That frequency is taken from lp\_filter at 8.2 nA, the 7.2 nA energy of a 4 mV input plus the 1 nA standing current. The rms over the tank's 6.25 kHz is given beside it.

Each corner first checks that the kit's rppd and rhigh give 4kTR in .noise (`benches/noise_resistor.sp`). The ratio of the noise power to 4kT Re Z at 125 kHz must lie within 3%. Every device's contribution at 125 kHz is printed, and a negative one fails the run.

Made by `make noise` on 2026-12-24 23:19 UTC from the schematics.

| corner | rppd_ratio | rhigh_ratio | gain_us | hold_v | hold_residual_na | density_nv_rthz | coil_nv_rthz | circuit_nv_rthz | filter_f3db_khz | band_khz | rms_uv | rms_tank_band_uv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0000 | 1.0000 | 2.93 | 0.207 | 2.36 | 159.6 | 26.5 | 157.4 | 18.4 | 57.7 | 37.9 | 12.6 |
| slow_cold | 1.0000 | 1.0000 | 3.02 | 0.261 | 0.24 | 147.9 | 25.3 | 145.8 | 18.8 | 58.9 | 35.5 | 11.7 |
| fast_hot | 1.0000 | 1.0000 | 2.74 | 0.151 | 0.01 | 170.3 | 28.4 | 167.9 | 18.4 | 57.7 | 40.4 | 13.4 |
