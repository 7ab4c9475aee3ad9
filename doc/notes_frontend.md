# Front end: gm_pair, rectifier, rect_mirror, damper and the comparator output

## gm_pair

The input transconductor is a PMOS pair (M1, M2, W/L 40 in eight 5 um fingers, 40 um2 each) with its gates on `lcp` and `lcn`. Each source reaches the tail pin `ib_tail` through its own 125 kohm rppd (R1, R2), so the 300 nA tail needs only one pin. Each bulk is tied to its own source. The subthreshold gm of one side is about 4.8 uS at 150 nA, and the degeneration brings the pair to 3 uS, which is 30 nA peak of I1 - I2 for 10 mV peak. About two thirds of the gain comes from 1/gm, which is proportional to absolute temperature, so the drift stays inside +-10% of current over 0 to 70 C.

The drains deliver I1 and I2 into the rectifier, whose input nodes sit between 0.13 and 0.26 V over the corners. The drains need at least about 0.15 V below their sources to stay in saturation.

| pin | direction | value | level |
|---|---|---|---|
| vdda, vssa | supply | | 1.08 to 1.32 V, ground |
| lcp, lcn | input | gates only | `vcm` from bias_gen, 0.21 V (fast_hot) to 0.38 V (slow_cold) |
| i1, i2 | output | 150 nA each at rest, sourced | 0.13 to 0.26 V (held by the rectifier) |
| ib_tail | bias | 300 nA sourced into the pin | about `vcm` + 0.35 V |

## rectifier

I2 enters a diode (MI2D) and is mirrored onto the `i1` node (MI2O), so only I1 - I2 is formed, at one node. That node holds 0.1 pF (CA) in series with 3.7 Mohm of rhigh (RZ). CA sets the dominant pole of the loop, and RZ puts a zero near 0.43 MHz that restores the phase lost at the diode nodes `gn` and `gp`. The node drives the gate of MA, whose drain current MPA copies into two steering nodes through copies of two units each (MP1 and MP1B, MP2 and MP2B):

- `gn`: the copy against a sink of 7 units (70 nA from `ib_rect`). The excess flows into the thick-oxide diode of two units (MDN, MDN2), and `gn` drives the sunk half of `rect_mirror` (two units on `i1`, gain 1).
- `gp`: the copy against a sink of 4 units (about 60 nA, since these units have about 1 V across them). The deficit is drawn from the diode of two units (MDP, MDP2), and `gp` drives the sourced half of `rect_mirror` (two units on `i1`, gain 1).

MA's current lies between half of each sink (about 30 and 35 nA at tt) when no current flows, so both halves are off at rest. The copies of two units charge `gn` and `gp` twice as fast as MA's own current would, and the diodes of two units put the poles of both nodes twice as high for a given output current. The sourced half is bounded by the lower sink, about 60 nA at tt, which also bounds what the sourced half delivers into each squarer input. The servo copy on `gp` (MPV) is 0.5/7.5 um, so that `gp` carries little more than the mirror's own gates.

MA's source returns through MLIM, eight units of the 10 nA reference in one device. At rest MLIM is in triode and carries MA's 35 nA with a few millivolts across it. It degenerates MA, which lowers the loop gain at small currents and adds phase margin, and it limits MA, and with it the sunk half, from about 80 nA. The limit is soft, because MLIM's drain rises with `i1` and its current grows with drain voltage. With 300 nA peak of I1 - I2 the sunk half still peaks at 139 to 190 nA. Fewer units bound it harder but take MA's rest current too close to the upper sink (five units left 1% of the ideal mean square at 4 mV).

Every nMOS on `gn` is a thick-oxide `sg13_hv_nmos`. A thin-oxide nMOS with its gate at 40 mV leaks about 1 nA per unit at fast_hot whatever its size, and a diode-connected thin-oxide mirror that idles at zero current leaves its copies at Vgs = 0 with their full leakage. The thick-oxide units leak picoamperes at Vgs = 0 and 70 C, and their higher threshold is paid for by a larger swing of `gn` at each zero crossing. The pMOS units are 1 um by 3 um, whose leakage at Vsg = 0 and 70 C is about 20 pA each.

The offset servo integrates the signed current on CS (5 pF). MNV and MPV feed it one tenth of each half. The pair MS1 and MS2 (20 nA tail from `ib_servo`) compares `c` with the gate of MBP, and adds its correction to the I2 diode and to the `i1` node with opposite signs. The servo crossover is about 0.5 to 1.2 kHz. CS returns to `ib_servo`, the gate of MS2, rather than to vdda. The integrator then starts with `c` equal to the gate of MS2, where the servo sits at rest within a few millivolts, so a start from a discharged state settles within about 50 us. With CS on vdda, `c` started at the rail and slewed at about 0.5 mV/us on the 2 nA that the servo copy takes from a 20 nA offset, and the receiver's energy stayed near 50 nA for 0.5 to 0.8 ms after a start from zero.

| pin | direction | value | level |
|---|---|---|---|
| vdda, vssa | supply | | 1.08 to 1.32 V, ground |
| i1, i2 | input | 150 nA each plus signal | 0.13 to 0.26 V |
| ib_rect | bias | 10 nA sourced into the pin | about 0.13 V (NMOS diode) |
| ib_servo | bias | 20 nA sunk from the pin, CS returns here | vdda - 0.3 V (PMOS diode) |
| gp | output | gate line of the sourced half | vdda at rest, down to vdda - 0.4 V |
| gn | output | gate line of the sunk half | 40 mV at rest, up to 0.55 V |
| fd | inout | fold input of rect_mirror | vdda - 0.3 V |

## rect_mirror

The output mirrors form a leaf cell of their own, so that they can be drawn in common centroid. Both halves source |I1 - I2| into `iin` and `iin2`.

| unit | devices | job |
|---|---|---|
| sg13_lv_pmos 1 um / 3 um | MA1, MA2 (drain `da`), MA3 to MA6 | sourced half: inputs on the summing node, two units per output copy |
| sg13_hv_nmos 12 um / 1 um | MB1, MB2 (drain `db`), MB3 | sunk half: inputs on the summing node, one unit copies half the current into `fd` |
| sg13_lv_pmos 1 um / 3 um | MF1 (drain `fd`), MF2 to MF5 | fold: one input unit, two units per output copy |

| pin | direction | connection in the receiver |
|---|---|---|
| vdda, vssa | supply | |
| da, db | inout | both on `i1` |
| ga | input | `gp` of the rectifier |
| gb | input | `gn` of the rectifier |
| fd, gf | inout, input | both on `fd` of the rectifier (fold diode) |
| iin, iin2 | output | squarer inputs |

## damper

The damper shortens the tank's ring-down after a strong field. While `damp` is high, MS connects R1 across the tank, which lowers its Q from 20 to about 11 and its envelope time constant from 51 us to about 28 us. While `damp` is low, MS is off and the cell loads neither pin measurably, so a 10 mV field sees the tank alone. The rectifier will raise `damp` within a few carrier cycles once the pair's peaks of \|I1 - I2\| exceed about 90 nA (30 mV across the tank), and drop it 100 to 150 us after they fall below about 45 nA (15 mV). The cell draws no supply current, and each edge of `damp` moves 8 to 11 fC through the gate of MS.

| pin | direction | connection | level |
|---|---|---|---|
| vdda | supply | no device | 1.08 to 1.32 V |
| vssa | supply | body of R1, bulk of MS | ground |
| lcp | inout | R1 | `vcm` plus the tank voltage |
| lcn | inout | MS | `vcm`, 0.21 to 0.38 V |
| damp | input | gate of MS | logic level on vdda, high to damp |

The cell is listed in `signoff/rubberwake.toml` with its bench, but `spice/rubberwake_afe.spice` does not instantiate it yet, and the rectifier does not make `damp` yet.

### Choice

A damper on the tank was chosen over an AGC on the pair's tail. `benches/damper_compare.sp` drives the tank and the pair with a 300 us burst at 300 mV and at 100 mV. It times each case from the field's end until the tank stays below 2.85 mV, and until the pair's \|I1 - I2\| stays below 8.48 nA, which the same run finds as the pair's current at 2.85 mV. The pair's drains are held at 0.2 V, as the rectifier holds them, and `benches/damp_flag.spice` stands in for the rectifier's flag with its planned levels and hangover. The damper is 54 kohm through an ideal switch. The AGC cuts the tail from 300 nA to 30 nA while `damp` is high, once on the flag and once held high from 20 us to the end of the run. You run the deck by hand from `benches/`, with the kit's `.spiceinit` beside it and `PDK=ihp-sg13g2` (`ngspice -b damper_compare.sp`). It stands at tt, 1.2 V and 27 C, and the table gives that run, with the pair from its schematic.

| field | case | tank at the field's end (mV) | peak \|I1 - I2\| late in the burst (nA) | tank to 2.85 mV (us) | pair to 8.48 nA (us) | `damp` falls after the field (us) |
|---|---|---|---|---|---|---|
| 300 mV | nothing | 299 | 340 | 236 | 236 | |
| 300 mV | damper on the flag | 168 | 298 | 116 | 116 | 180 |
| 300 mV | AGC on the flag | 299 | 77 | 236 | 236 | 130 |
| 300 mV | AGC held on | 299 | 77 | 236 | 136 | |
| 100 mV | nothing | 99.8 | 241 | 180 | 180 | |
| 100 mV | damper on the flag | 56.0 | 156 | 84 | 84 | 146 |
| 100 mV | AGC on the flag | 99.8 | 164 | 180 | 180 | 107, and it also fell during the burst |
| 100 mV | AGC held on | 99.8 | 35 | 180 | 80 | |

The AGC lowers the very current that the flag watches. On the flag it lets `damp` fall 130 us (300 mV) and 107 us (100 mV) after the field, while the tank still rings above the threshold, and the full gain that returns brings the ring-down back to 236 and 180 us, as with nothing. At 100 mV the reduced current already falls below the flag's fall level during the burst, so the AGC would switch on and off while the field lasts. Held on, it still needs 136 us after 300 mV, because the pair's own gate capacitance carries 77 nA peak of \|I1 - I2\| at 300 mV whatever the tail current, and 136 us is more than the 133 us that a 250 us off bit leaves after the 45 us of the filter and comparator and the 72 us window of the former correlator. The present correlator needs the fall lag of `det` less its rise lag within −32 to +104 us for every code instead (`doc/notes_logic.md`), and that budget has not been worked through the damper. The damper acts on the tank itself. The damped tank still drives the pair far above the flag's levels (298 and 156 nA), so `damp` holds through the burst, and both fields fall below the threshold within 116 us. Its switch also acts across 600 pF, so the charge of its edges moves the tank by a few microvolts (see the results below).

### Design

| device | size | reason | operating point (tt) |
|---|---|---|---|
| R1 | rppd, 0.5 um by 102 um, 51.9 kohm at tt | with MS, 52.2 kohm across the tank gives Q 11, and 10.5 to 11.5 over the rppd corners | 3.2 uA peak at 165 mV across the tank |
| MS | sg13_lv_nmos, 5 um by 0.13 um | 0.3 kohm on at tt and 0.8 kohm at slow_cold, 0.6% and 1.4% of the tank voltage. The shortest length gives the least gate charge for its conductance | VGS 0.9 V on, -0.3 V off |
| CW1 | 3 fF | wire load estimate on `tap` | |

MS sits between `tap` and `lcn`, not at `lcp`. `lcn` is held at `vcm` by the bias generator and its cap_cmim, so the channel of MS stays near `vcm` while `lcp` swings, and its gate drive is vdda - `vcm`, at least 0.7 V at slow_cold, whatever the tank voltage. R1 carries the whole swing, and MS stays below 1.4% of the tank voltage at 173 mV (`switch_share_pct`). With `damp` at vssa, the gate of MS sits `vcm` below its channel, -0.21 V at fast_hot, where an lv device at zero gate-source voltage would leak. The cell then loads each pin with more than 5 Gohm and less than 0.02 pF at every corner.

The damped Q sets the flag's hysteresis as well as the ring-down. A field at the flag's rise level (30 mV) gives 15.8 to 17.3 mV across the damped tank (Q 10.5 to 11.5), just above the planned fall level of 15 mV. The rectifier's fall level must therefore stay at or below half its rise level, or the damper will toggle every 100 to 150 us at fields near 30 mV. A lower Q would shorten the ring-down further but would break this margin.

The schematic is `xschem/damper.sch`.

### Testbench

`benches/damper.sp` runs through `signoff sim signoff/rubberwake.toml damper --corner CORNER`. Every part runs at `vcm` of 0.21 V and 0.38 V, the ends of the bias generator's range, and prints the worse of the two.

- Loading. The cell alone, with `damp` at vssa, has one pin driven in AC at 125 kHz and the other held. The bench prints the parallel resistance and capacitance of each pin (`off_r_lcp_mohm`, `off_c_lcp_pf` and the same for `lcn`).
- Ring-down. The tank, the pair (300 nA tail, drains held at 0.2 V) and the cell get a 300 us burst at 300 mV and at 100 mV, with `damp` from `benches/damp_flag.spice`. The bench prints the tank at the field's end (`peak_300mv_mv`), the time from the field's end to the last half cycle above 2.85 mV (`ring_300mv_us`, which resolves 4 us), the fall of `damp` after the field (`release_300mv_us`), the same at 100 mV, and the voltage across MS against the tank voltage over the last 50 us of the 300 mV burst (`switch_share_pct`).
- Switching. `damp` rises at 262 us and falls at 422 us with 10 ns edges, at zero crossings of the tank, with the tank at rest and with a steady 10 mV and 300 mV carrier. The step is the tank voltage 40 ns after the edge less a line through the tank voltage 80 and 40 ns before it (`step_rise_0mv_uv` and so on). The gate charge is the gate current of MS integrated on 1 pF in the circuit (`kick_rise_0mv_fc` and so on). With the tank at rest, the bench also prints the largest tank voltage and pair current after the edges (`rest_peak_uv`, `rest_pair_na`).

The rows `damper_off_r_lcp` and `damper_off_r_lcn` (at least 0.85 Mohm), `damper_off_c_lcp` and `damper_off_c_lcn` (at most 6 pF) and `damper_ring_down_300mv` (at most 133 us) hold the cell in `signoff/rubberwake.toml`.

### Results

`signoff sim signoff/rubberwake.toml damper` at each corner, schematic of the damper and of gm_pair, the worse of `vcm` 0.21 V and 0.38 V. A step or kick is given for the rising and the falling edge of `damp`.

| figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| off_r_lcp_mohm | 84 500 | 99 500 | 5 370 | at least 0.85 |
| off_r_lcn_mohm | 272 000 | 871 000 | 5 600 | at least 0.85 |
| off_c_lcp_pf | 0.018 | 0.018 | 0.017 | at most 6 |
| off_c_lcn_pf | 0.0048 | 0.0049 | 0.0047 | at most 6 |
| peak_300mv_mv | 165.6 | 172.9 | 158.2 | |
| ring_300mv_us | 112.4 | 120.2 | 104.6 | at most 133 |
| release_300mv_us | 179.3 | 182.5 | 175.2 | |
| peak_100mv_mv | 55.2 | 57.6 | 52.7 | |
| ring_100mv_us | 80.6 | 88.1 | 76.5 | |
| release_100mv_us | 145.9 | 148.7 | 141.8 | |
| switch_share_pct | 0.60 | 1.38 | 0.43 | |
| step at rest, rise and fall (uV) | 3.4, 3.8 | 3.8, 4.1 | 2.9, 3.3 | |
| step at 10 mV, rise and fall (uV) | 3.5, 3.5 | 3.9, 3.9 | 3.0, 3.1 | |
| step at 300 mV, rise and fall (uV) | 6.2, 3.5 | 7.7, 2.9 | 5.2, 4.3 | |
| gate charge, rise and fall (fC) | 9.3, 9.3 | 7.8, 7.8 | 10.9, 10.9 | |
| rest_peak_uv | 3.8 | 4.2 | 3.4 | |
| rest_pair_na | 0.011 | 0.013 | 0.013 | |

Every edge moves the tank by less than 8 uV, about 1/450 of the receiver's threshold near 3.5 mV, and after an edge at rest the pair's \|I1 - I2\| stays below 0.013 nA, against the 30 nA of a 10 mV carrier. Neither edge can read as a bit. `damp` falls 142 to 183 us after the field, after the tank has rung down, and inside a 250 us off bit.

## comparator output

The comparator's three current-starved stages stay inside the cell. Stage 3 drives the hysteresis switch MH and the output stage, and nothing else, so the thresholds and the hysteresis are still set by the current units alone. `det` leaves the cell through a regenerative stage 4, a stage 5 whose pull-up alone is starved, and two inverters on vdda (MDP1 and MDN1, then the driver MDP2 and MDN2).

Stage 4 sets a weak pull-up, MIP4 (0.15/4 um, straight from vdda), against a 33 nA pull-down, MSN4 on `nb`. It falls once MIP4 passes less than that, which happens when stage 3 has risen to 0.77 V at tt, 0.57 V at slow_cold and 1.00 V at fast_hot. A 6 nA keeper (MSK and MKP) from stage 5 holds stage 4 up while `det` is low and lets go as `det` rises. Stage 4 therefore snaps, with about 15 mV of hysteresis at stage 3, and it settles at a rail even at fast_hot, where stage 3 creeps towards the rail for several microseconds. Stage 5 starves only its pull-up (31 nA, MSP5). Its unstarved pull-down MIN5 holds `det` low from the first volts of a supply ramp, and CPU4 holds stage 4 high until the bias has started, as CPU1 to CPU3 do for the starved stages.

While stage 3 moves, the output stage draws no more than the starve currents. The two inverters see only the short edge of stage 5, so their crowbar current is brief, and the driver charges the load in about 25 ns. At rest nothing flows but leakage.

Stage 4 trips well above mid-rail on purpose. At fast_hot and code 0 the energy comes close to the threshold during power-up, and stage 3 reached 0.59 V without a decision in the power-up record made before the output stage existed. An output stage that tripped near the nMOS threshold turned this into a pulse on `det` (`doc/failures.rst`). With stage 4 as it is, `det` peaks below 3 mV at every corner and code of the power-up record (`make powerup`, schematics). The price is a later rise of `det`: 3.1 us at tt and 5.0 us at fast_hot later than with the comparator of commit 31e6faf in the same frame, while the fall moves by less than 2 us (`signoff sim` of `wake_10mv` on 31e6faf at fast_hot, and its tt frame deck rerun with that comparator).

Note that MSK and MSP5 are short and small. They hang on the gate line `ib_cmp` of the threshold units, and the gate leakage of larger pMOS there lowered every threshold by 0.3% at the fast process. The thresholds now lie within 0.04% of those in `model/params_*.txt` (the model bench's threshold decks of each corner, run by hand on commit 02b1f9e).

| pin | direction | connection in the receiver |
|---|---|---|
| vdda, vssa | supply | |
| e | input | energy from `lp_filter` |
| trim2, trim1, trim0 | input | static code from the PMIC |
| ib_cmp | bias | 6 nA sunk by `bias_gen` |
| det | output | CMOS level on vdda, into the correlator's buffer, one standard-cell input of the PMIC and 1 pF of route |

Every bench that has `det` loads it with one `sg13g2_buf_1` input and 1 pF, and the wake and power-up frames add the PMIC's input beside the correlator's buffer. The wake frame (`benches/wake/frame.sp`) prints the slowest 10% to 90% edge of `det` over the frame as `det_edge_us`, and 1e9 when an edge is missing or cut short. The row `det_edge` holds it under 1 us at every corner.

`signoff sim signoff/rubberwake.toml wake_10mv --corner CORNER` on commit 02b1f9e, extracted core, every other cell from its schematic:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code | 4 | 2 | 5 |
| threshold at the trim conditions (mV) | 4.03 | 3.89 | 4.03 |
| `det_rise_us` | 71.2 | 66.0 | 78.4 |
| `det_fall_us` | 123.4 | 133.2 | 104.4 |
| `det_edge_us` | 0.026 | 0.029 | 0.025 |

At tt on the same commit, `wake_3mv` gives no wake, `idle_current` 0.766 uA (0.767 uA with the comparator of 31e6faf in the same deck) and `startup` 113.9 us. The energy at 4 mV that the trim search reads at fast_hot moved from 6.26 to 6.29 nA. That shift follows the operating point that ngspice finds, not the circuit. In the fast_hot `trim_energy` deck rerun by hand with the comparator of 31e6faf, one more nMOS gate on `nb` moves the operating point from gmin stepping to source stepping and gives the same 6.29 nA, while 100 fF on `nb` changes nothing.

## Testbenches

`benches/rectifier_dr4.sp` drives the rectifier and its mirrors with 125 kHz differential currents (150 nA each, 12 nA and 30 nA peak of I1 - I2) and a zero-input copy. The outputs are loaded by the squarer through ammeters. It prints the mean of the product of the two output currents, which is what the squarer multiplies, over ten periods after 320 us, divided by the ideal peak squared over 2 (`ms_ratio_4mv`, `ms_ratio_10mv`), the averages against 2/pi of the peak (`rect_ratio_4mv`, `rect_ratio_10mv`), the zero-input output (`rect_idle_na`), the change of that output between the last two 80 us windows (`settle_idle_na`) and the highest output with 300 nA peak of I1 - I2, the 100 mV level (`clamp_peak_na`). A slow diode node conserves the mean but not the mean square, so only the mean square judges what the squarer sees.

`benches/frontend_tank.sp` drives the pair from the tank with 10 mV peak and prints the pair's own peak of I1 - I2 (`pair_peak_na`) from ammeters between the two cells.

`benches/rectifier_loop.sp` gives each loop gain from Blackman's formula, T = Z0/Z - 1. Z is the impedance at the loop's port, and Z0 is the same port with the loop cut in AC by 1 F on `gn` and `gp` (rectifier) or on `i1` and `i2` (servo). The servo node `c` is held at its zero-input level through a 1 GH inductor. It runs I1 - I2 at +-1, +-5, +-40, +-55, +300 and -50 nA and prints a margin of 0 where the loop gain has no crossing. The sourced half stops near 60 nA, so -50 nA is the largest sourced value that keeps loop gain. Note that this bench connects to the internal net `c`, so it must stay labelled.

Every bench current source at the nA level has 10 Gohm and 0.1 pF in parallel, which stands for a cascoded mirror output.

## Results

`signoff sim signoff/rubberwake.toml rectifier_dr4 stability` on the extracted `rect_mirror` and squarer, the rectifier from its schematic with junction areas and estimated wire loads. The rectifier figures are the range over 0 and 70 C and 1.08 and 1.32 V at each corner.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| rect_idle_na | 0.040 to 0.23 | 0.031 to 0.094 | 0.080 to 0.77 |
| ms_ratio_4mv | 0.75 to 0.91 | 0.69 to 0.85 | 0.74 to 0.98 |
| ms_ratio_10mv | 0.78 to 0.94 | 0.75 to 0.88 | 0.75 to 1.00 |
| rect_ratio_4mv | 0.72 to 0.86 | 0.65 to 0.79 | 0.80 to 0.91 |
| rect_ratio_10mv | 0.84 to 0.89 | 0.79 to 0.86 | 0.85 to 0.94 |
| clamp_peak_na | 154 to 178 | 139 to 170 | 166 to 190 |
| pm_rect_deg | 48.4 | 49.5 | 47.9 |
| pm_servo_deg | 88.9 | 89.3 | 89.3 |

The worst rectifier margins are at +5 nA (47.9 to 49.5 degrees). At -1 and -5 nA they are 51.0 degrees or more, and from 40 nA up to 300 nA 72.6 degrees or more.

With the whole receiver, the trim search picks codes 4, 2 and 5 at tt, slow_cold and fast_hot, where E(4 mV) on the drawn core is 5.11, 4.12 and 6.26 nA (`signoff sim` of `wake_10mv` at tt and of `wake_3mv` at slow_cold and fast_hot); every 10 mV frame wakes and no 3 mV frame does. An earlier version picked code 0 everywhere and did not wake at fast_hot, where the squarer alone gave 3.4 nA with both inputs open; that history is in `doc/failures.rst`.

## Open problems

- The mean square misses 0.8 only at 1.08 V (0.69 to 0.77 at 4 mV at five of the six points there, 0.75 to 0.78 at 10 mV at four). The four `gp` threshold units sink less with less voltage across them, so the dead band is widest at the low supply. It cannot be narrowed as a whole, because at fast_hot, 70 C and 1.32 V both halves would then conduct at zero input.
- The sunk half is only softly bounded (139 to 190 nA at 300 nA peak), above the 80 nA that the squarer's drive loops are shown stable for.
- The output units are 3 um2 (pMOS) and 12 um2 (thick oxide), far below the 20 um2 and 60 um2 of the mismatch budget. Over 20 seeds of `mos_tt_mismatch` the mean square at 10 mV had a sigma/mean of 0.093 (mean 0.93) with the first steering core, against a share of about 0.03. The receiver's `gain_spread` is now 0.096 over 30 samples, against 0.10, so it has little margin left for any other change.
- The sunk half keeps thick-oxide devices. Thin-oxide units leak about 1 nA each at zero gate-source voltage at fast_hot, and no thin-oxide sunk half with a negative off-state gate-source voltage was tried in this version.
