# rubberwake datasheet

rubberwake is an always-on 125 kHz inductive wake-up receiver for a PMIC in IHP SG13G2. It watches an on-off-keyed field through an external tank, and it raises `wake` for the PMIC's sequencer when it sees its 8-bit code at 10 mV peak across the tank. It runs from the 1.2 V always-on rail (1.08 to 1.32 V, 0 to 70 C) on about 0.8 uA.

The energy detector is square-law by construction. A subthreshold PMOS pair turns the tank voltage into a differential current, a class-B current rectifier takes its magnitude, and a translinear loop of four sg13_lv nMOS, whose bulks stay at the substrate, squares it as Iin²/Iref. A capacitor mirror averages the square, a current comparator with a trimmed threshold slices the energy into bits, and a correlator clocked at 32.768 kHz raises `wake` on a new match of the code.

![energy against input amplitude](plot_energy_amplitude.png)

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vdda, vssa | supply | 1.08 to 1.32 V, ground | always-on rail |
| lcp, lcn | analog | common mode `vcm`, 0.21 to 0.38 V | tank; `vcm` is driven onto `lcn`, and the coil carries it to `lcp` |
| ibias | analog | 50 nA sunk, pin at 0.11 to 0.25 V | master bias current |
| trim[2:0] | input | static CMOS levels | comparator threshold code |
| iemon | analog output | sinks the energy current from a pin held at 0.3 to 0.9 V | field-strength monitor |
| det | output | CMOS level on vdda, edges under 1 us into one standard-cell input and 1 pF | comparator decision |
| clk | logic input | 32.768 kHz | sample clock |
| rst_n | logic input | low active | correlator reset |
| code[7:0] | logic input | static | wake code, `code[7]` sent first |
| wake_clr | logic input | level | clears `wake`; hold it until `wake` falls |
| wake | logic output | | set on a new match, held until `wake_clr` |

## Connecting the tank

Connect a 2.7 mH coil with a Q of 20 and a 600 pF capacitor between `lcp` and `lcn`, tuned to 125 kHz. The input amplitude in this datasheet is the peak differential voltage across the tank, which is Q times the EMF induced in the coil. The receiver loads the tank by less than 5% (at least 0.85 Mohm across it and at most 6 pF on each pin). The tank's envelope settles with a time constant of 51 us, so a 250 us bit reaches full amplitude well inside its length.

## Feeding ibias

The PMIC must sink 50 nA from `ibias` through a transistor output, within ±10% over 0 to 70 C. Every bias current of the receiver is a copy of it, so the threshold current and the squarer's reference follow it, but the pair's gain follows the tail only to the power 0.68. The energy over the threshold therefore moves as the bias current to the power −0.65, and a 10% error moves the threshold by about 3% in input terms. The threshold record over the bias limits (`doc/records/threshold_conditions.md`) gives the model's threshold at 45 and 55 nA, and it stays within 3.55 to 4.58 mV at every process over the whole supply and temperature range. A bias current that is proportional to absolute temperature is not suitable, because it moves the pair's gain by more than the ±20% energy budget over 0 to 70 C. The pin needs no capacitor, because it reaches the master only through a common-gate device.

## Choosing the trim code

The trim code sets the comparator's rising threshold to Iu (12 + 2 code), and its falling threshold to Iu (8 + code), with Iu near 0.26 nA at the typical process. It is chosen once for each process corner at 1.2 V and 27 C, as the code whose threshold lies nearest in ratio to the filtered energy of a steady 4 mV input, and it is then held over supply and temperature. The wake benches choose these codes on the transistors:

| process | trim code | threshold at 1.2 V and 27 C |
|---|---|---|
| typical | 4 | 4.03 mV |
| slow | 2 | 3.89 mV |
| fast | 5 | 4.03 mV |

The codes come from the trim search of the `wake_10mv` bench (`signoff run` of commit 5ca1dfc, extracted core). The model's own search picks code 5 at the typical process and 4 at the slow one, because its energy lies above the transistors' (`doc/records/model_fit.md`).

![threshold against trim code](plot_threshold_trim.png)

## Electrical characteristics

Each figure names the run that made it. "Extracted" means that the squarer and rect_mirror are simulated from their extracted layouts and every other cell from its schematic. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), each with the passives at their own extreme.

| parameter | min | typ | max | unit | run | source |
|---|---|---|---|---|---|---|
| supply current, zero input, 1.08 to 1.32 V and 0 to 70 C (tt process) | 0.760 | 0.767 | 0.788 | uA | `make supply_current` | extracted |
| correlator supply current at 32.768 kHz | | 0.28 | | uA | `logic_flow` (routed, typical Liberty, 0.1 toggles per cycle) | routed layout |
| threshold after trim, 1.2 V and 27 C | 3.89 | 4.03 | 4.03 | mV | `wake_10mv`, trim search | extracted |
| threshold held over 1.08 to 1.32 V and 0 to 70 C | 3.64 | | 4.47 | mV | `model` bench at each corner | model |
| threshold temperature coefficient, tt, 1.2 V | | +6.6 | | uV/C | `make records_model` | model |
| threshold supply coefficient, tt, 27 C | | −0.67 | | mV/V | `make records_model` | model |
| threshold held over supply and temperature with `ibias` at 45 and 55 nA | 3.55 | | 4.58 | mV | `make records_model` | model |
| wake latency at 10 mV, end of the last bit to `wake` | 392 | 423 | 423 | us | `wake_10mv` | extracted |
| wakes at 3 mV | | 0 | 0 | | `wake_3mv` | extracted |
| `det` rise after the field comes on, 10 mV | 66.0 | 71.2 | 78.4 | us | `wake_10mv` (`det_rise_us`) | extracted |
| `det` fall after the field goes off, 10 mV | 104.4 | 123.4 | 133.2 | us | `wake_10mv` (`det_fall_us`) | extracted |
| `det` 10% to 90% edge into one standard-cell input and 1 pF, slowest of the frame | 0.025 | 0.025 | 0.029 | us | `wake_10mv` (`det_edge_us`) | extracted |
| squarer law error, Iin 5 to 40 nA, Iref 10 nA | 0.64 | 0.87 | 3.41 | % | `squarer_law` | extracted |
| energy gain spread before trim, σ/mean, 30 seeds | | 0.098 | | | `gain_spread` (tt) | extracted |
| energy shift under 50 mV p-p 1 MHz supply ripple, 10 mV input | 0.18 | | 0.40 | % | `psr_energy` | extracted |
| worst phase margin of the feedback loops | 47.9 | | 49.0 | deg | `stability` | extracted |
| bias settling after a 10 us supply ramp | 105 | | 114 | us | `startup` | schematic |
| input noise density across the tank at 125 kHz (estimate) | 148 | 160 | 170 | nV/√Hz | `make noise` | schematic, .noise |
| input noise over the detector's 58 kHz noise band (estimate) | 35.5 | 37.9 | 40.4 | uV rms | `make noise` | schematic, .noise |
| energy at 10 mV, steady carrier | 29.2 | 33.0 | 33.0 | nA | `model` bench (transistor front end) | extracted |
| model against transistors, energy at 5 and 10 mV, the worse | | 6.7 | 13.7 | % | `make model_params` (tt typical, slow_cold maximum) | model and extracted |

The figures of `wake_10mv` (with the three rows of `det`), `wake_3mv`, `squarer_law`, `gain_spread`, `psr_energy`, `stability`, `startup`, `model` and `logic_flow` are those of `signoff run signoff/rubberwake.toml` in CI on a clean clone of commit 5ca1dfc. The noise figures are estimates from ngspice's .noise analysis at the zero-input operating point, so the switching of the class-B rectifier is not in them. At the threshold of about 4 mV the estimated noise over the detector's band is about 100 times smaller than the signal.

![supply current](plot_supply_current.png)

![squarer law error](plot_law_error.png)

## Timing

A bit lasts 250 us at 4 kbit/s and a frame 2 ms. The correlator samples `det` at 32.768 kHz, 8.19 samples a bit, measures each run of `det` and cuts it into bits. `det` falls 20 to 88 us later after the field than it rises at 10 mV, so a run of on bits lasts longer than its bits and a run of off bits shorter, and the boundaries between bit counts allow for that. The bits enter an 8-bit register at most once every 8 samples, and `wake` rises one clock after the register first equals the code. A bit is decided only once its run has ended or outgrown it, so `wake` rises after the frame's last bit, 0.42 ms after it for a 10 mV frame at tt. After a set, matches are ignored for 64 samples (1.95 ms), so one frame wakes once. `wake` falls 2 to 3 clock periods after `wake_clr` rises. A match that arrives while `wake_clr` is still high is kept and sets `wake` again when the clear falls. After reset, matches count once eight bits decided since the reset have entered the register, about 2 ms with no field.

| event | time |
|---|---|
| `wake` after the last bit of a 10 mV frame, tt | 423 us (`wake_10mv`, schematics) |
| `wake` after the last bit with a `det` that follows the field exactly | 264 to 302 us (logic testbench) |
| `wake` after the match reaches the register | 1 clock period |
| `wake` fall after `wake_clr` rises | 2 to 3 clock periods |
| hold after a set | 64 samples (1.95 ms) |
| first match after reset with no field | about 65 samples (1.97 ms) |
| tolerated bit-rate error | ±2% (logic testbench) |
| tolerated fall lag less rise lag of `det`, every code, ±2% | −32 to +104 us (scratch sweep of the RTL in 8 us steps) |

Within about 1 mV of the threshold `det` rises late and falls early, and a frame may not decode. The model wakes on no 4 mV frame and on every 4.5 mV frame (`doc/records/wake_amplitude.md`), and the receiver wakes on the 5 mV frame at tt (`wake_5mv`).

No frame one bit away from the code wakes. The correlator sweep sends every code each such frame at four clock phases, three bit rates, and `det` exact or lagging by the ends of the receiver's ranges (62 to 79 us on the rise and 98 to 150 us on the fall), and none wakes (`correlator_false_wakes`). On transistors at tt, code 0xFF does not wake on the frame 0x7F at 10 mV (`wake_neighbour_no_wake`).

## Strong fields

The strongest field that decodes at every corner is 30 mV peak, and the 50 mV and 100 mV frames decode at no corner (`make records_strong`, schematics of every cell, `doc/records/strong_field.md`). In those frames the rectifier's two halves clip at different currents, and the offset servo holds the difference as an offset after the field, so `det` stays high through the off bits. Do not rely on a wake while the field at the tank exceeds 30 mV peak. No strong frame raised a false wake in these runs, but a strong field can hide the frames that follow it until the servo recovers. The model does not show this limit.

## Real-number model

`model/rubberwake_model.sv` is a real-number SystemVerilog model of the whole receiver for the PMIC's top-level simulation. It has the receiver's pins, with the tank voltage, `vdda` and `ibias` as `real` inputs and `iemon` as a `real` output in amperes, and it drives `det` into the same `rtl/correlator.sv` that is placed and routed. `model/rubberwake_tank.sv` turns a keyed field into the tank's voltage for a testbench.

```systemverilog
rubberwake_tank tank (.amplitude(field_v), .lcp(lcp), .lcn(lcn));

rubberwake_model #(
    .PARAMETERS  ("model/params_tt.txt"),
    .TEMPERATURE (27.0)
) receiver (
    .vdda(vdda), .lcp(lcp), .lcn(lcn), .ibias(ibias), .trim(trim),
    .clk(clk), .rst_n(rst_n), .code(code), .wake_clr(wake_clr),
    .iemon(iemon), .det(det), .wake(wake)
);
```

Compile it with `iverilog -g2012` together with `rtl/correlator.sv`. Choose the parameter file of the process corner (`model/params_tt.txt`, `params_slow_cold.txt` or `params_fast_hot.txt`), or name one at run time with `+rubberwake_parameters=FILE`. Each file also gives the trim code that the model chooses at that corner (`trim_code`). The model stops with an error when the file is missing, lacks a parameter or holds a line that is not a name and a number. Below 0.9 V of `vdda` or 10% of the bias current it holds `det` low.

The parameters are fitted at each corner by the `model` bench from block runs of the transistors, and the model agrees with the transistor front end within 6.7% at the typical corner (`model_agreement`), 13.7% at slow_cold and 5.4% at fast_hot (`doc/records/model_fit.md`). It reads high at every corner, most at 5 mV at slow_cold. Above 20 mV it reads higher still: 10% above the transistors at 20 mV and 43% at 30 mV at tt (`doc/records/energy_amplitude.md`), because the transistor front end compresses there before either rectifier half reaches the bound that the model takes from 100 mV. The equations and the fit are described in `doc/notes_model.md`. Each half of the model's rectifier stops at the bound measured at 100 mV, but the model has no offset servo, so the unequal bounds leave no offset behind a strong field: it decodes strong fields that the transistors do not, and it shows neither supply ripple nor mismatch.

## Layout

The squarer's loop and the rectifier's output mirrors are drawn in common centroid with dummies and a substrate-tie ring, and they pass the kit's DRC and LVS (`signoff/rubberwake_core.toml`).

![squarer layout](layout_squarer.png)

![rect_mirror layout](layout_rect_mirror.png)
