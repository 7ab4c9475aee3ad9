# Receiver model notes

## Equations

`model/rubberwake_model.sv` steps its analog part every 100 ns (`STEP_NS`) and hands `det` to the same `rtl/correlator.sv` that is routed. Every current scales with the bias current `ibias` against 50 nA, and every fitted gain drifts linearly with supply and temperature from its value at 1.2 V and 27 C, p = p0 (1 + a (vdda − 1.2) + b (T − 27)).

| block | equation | parameters |
|---|---|---|
| pair | I1 − I2 = v g(\|v\|), with g the chord gain straight between the measured peaks at 4, 10 and 100 mV, and the current held at the 100 mV value above it; scaled by (ibias / 50 nA)^0.68 | `pair_tank_*`, `pair_current_*`, `pair_gain_per_v`, `pair_gain_per_c`, `pair_tail_exponent` |
| rectifier | Iin = k max(\|I1 − I2\| − d, 0) into each squarer input, each half stopping at its own bound | `rect_gain`, `rect_dead_a`, `rect_bound_plus_a`, `rect_bound_minus_a` |
| squarer | Iout = G(peak) Iin² / Iref, with G interpolated in the log of the input's peak (held over two carrier periods) between 5, 12 and 30 nA | `square_gain_5n`, `square_gain_12n`, `square_gain_30n`, `iref_a` |
| filter | C n UT dE/dt = E (Iout + Istanding − E), solved exactly over each step | `filter_capacitance_f`, `filter_slope`, `standing_a` |
| comparator | `det` rises when E exceeds the code's rising threshold and falls below 4 Iu plus half of the rest, with Iu = (I7 − I0) / 14 | `threshold_0_a` to `threshold_7_a` |

The mirror filter conserves the mean of its input exactly, because the mean of d(ln E)/dt is zero at steady state, so the model's mean energy does not depend on `filter_capacitance_f`. That capacitance and the slope factor only set the timing of `det`.

## Fit

The command bench `model` (`scripts/model_bench.tcl`) fits the parameters at each corner's process from block runs of its own, never from the front end that it is compared with:

- the tank, the pair and the rectifier with its mirrors into the squarer, each with its own bias generator, at 4, 10 and 100 mV: the pair's peaks, the rectifier's delivered mean square against (I1 − I2)²/2 at 4 and 10 mV, which gives k and d (`fit::rectifier`), and the peak of each half at 100 mV, its bound;
- the squarer and the filter with the rectifier's output shape, k max(\|p sin\| − d, 0), on both inputs at p of 5, 12 and 30 nA: the squarer's dynamic gain;
- the bias generator with its outputs held: Iref and the filter's standing current;
- the comparator on a 0.25 nA/ms ramp: the rising threshold of each trim code.

The same decks run at 1.08 and 1.32 V (27 C) and at 0 and 70 C (1.2 V) with fewer levels (4 and 10 mV, 12 nA, code 4), and each drift is the relative slope between the two points (`fit::slope`), except the dead band's, which is in amperes. The bench then trims the model at 1.2 V and 27 C by the nearest code to its own energy at 4 mV, compares its energy with the transistor front end at a steady 5 and 10 mV carrier at the corner's supply and temperature, and reads its threshold on a slow amplitude ramp at the four corners of 1.08 to 1.32 V and 0 to 70 C.

The rectifier is fitted in its place behind the pair, because driven by ideal current sources (`benches/rectifier_dr4.sp`) it delivered 0.88 of the ideal mean square at 30 nA, where in the front end at 10 mV it delivered 0.75 (tt). The bench runs 17 decks, three at a time; `make model_params` ran it at the three corners, one after another, in 17 minutes on 8 cores.

## Limits of the model

The model has no offset servo, so the unequal bounds of the rectifier's halves leave no offset behind a strong field, and it has no ring-down of the tank inside the receiver. It therefore decodes strong fields that the transistor receiver does not (doc/records/strong_field.md), and it does not show supply ripple or mismatch. Its `det` follows the filter and the thresholds without the comparator's own delay. Its energy reads 10% above the transistors' at 20 mV and 43% at 30 mV at tt (`make records_model`, `doc/records/energy_amplitude.md`), because the front end compresses before either rectifier half reaches the bound measured at 100 mV.
