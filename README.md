# rubberwake

rubberwake is an always-on 125 kHz inductive wake-up receiver for a PMIC in IHP SG13G2. It watches an on-off-keyed field through an external tank (2.7 mH coil with Q of 20, tuned by 600 pF), and raises `wake` for the PMIC's sequencer when it sees its 8-bit code at 10 mV peak. It runs from the 1.2 V always-on rail (1.08 to 1.32 V, 0 to 70 C) on about 0.8 uA.

The energy detector is square-law by construction. A Vittoz translinear loop of four sg13_lv nMOS, with sources shared pairwise, gates crossed and every bulk at the substrate, gives Iout = Iin²/Iref in weak inversion. Its four drains are cascoded from one gate line, so drain-induced barrier lowering cancels around the loop.

```
 lcp ──┐                                                                   trim[2:0]
  tank │  gm_pair        rectifier            squarer       lp_filter     comparator        correlator
 lcn ──┴─► PMOS pair ─► I1 − I2 ─► |I1 − I2| ─Iin─► Iin²/Iref ─► C mirror ─► E > Ith ─det─► 8-bit match ─► wake
          (vcm on lcn)     ▲ offset servo            ▲ Iref         │ iemon                 ▲ clk, code, wake_clr
                 bias_gen: ibias (50 nA) → common gate → one master → every block
```

## Blocks

| cell | file | job |
|---|---|---|
| bias_gen | `xschem/bias_gen.sch` | takes the 50 nA that the PMIC sinks from `ibias` through an NMOS common-gate device into the master diode, and feeds every block from cascoded mirrors; makes `vcm` |
| gm_pair | `xschem/gm_pair.sch` | degenerated subthreshold PMOS pair, 300 nA tail, 30 nA peak of I1 − I2 at 10 mV |
| rectifier | `xschem/rectifier.sch` | forms I1 − I2 at one node, class-B steering rectifier held by a small amplifier, thick-oxide sinking half, gm-C offset servo near 1.2 kHz |
| rect_mirror | `xschem/rect_mirror.sch` | the rectifier's output devices, which copy each half of \|I1 − I2\| into the squarer's two inputs; drawn |
| squarer | `xschem/squarer.sch` | translinear squarer-divider with its drive loops; drawn |
| lp_filter | `xschem/lp_filter.sch` | cap_cmim mirror filter of about 2 pF, energy to the comparator and a copy on `iemon` |
| comparator | `xschem/comparator.sch` | current comparator, rising threshold Iu·(8 + 2·code) and falling threshold half of it, both above an offset of 4·Iu for the filter's standing current, three current-starved stages inside the cell and a regenerative output stage that drives `det` |
| correlator | `rtl/correlator.sv` | 2-flop synchronizers, each run of `det` cut into bits at boundaries set for `det`'s rise and fall lags, `code[7]` sent first, `wake` held until `wake_clr` |

`spice/rubberwake_afe.spice` joins the seven cells, and `spice/rubberwake.spice` adds the standard-cell buffer on `det` and the correlator, which runs inside ngspice through `d_cosim` with Icarus (`spice/correlator_cosim.spice`).

## Model

`model/rubberwake_model.sv` is a real-number SystemVerilog model of the whole receiver for the PMIC's top-level simulation, with the tank voltage, `vdda` and `ibias` as `real` inputs and the real `rtl/correlator.sv` behind its `det`. Its parameters for each process corner are in `model/params_CORNER.txt`, written by `make model_params` from the `model` bench. That bench fits the model at each corner from block runs of the pair and rectifier, the squarer, the bias generator and the comparator, compares its energy with the transistor front end at 5 and 10 mV, and reads the model's threshold with the trim held over supply and temperature (`doc/notes_model.md`). `doc/datasheet.md` tells how to instantiate it.

## Pins

| pin | direction | level |
|---|---|---|
| vdda, vssa | supply | 1.08 to 1.32 V always-on rail, ground |
| lcp, lcn | analog | tank, common mode `vcm` of 0.21 to 0.38 V |
| ibias | analog | 50 nA ±10% over 0 to 70 C, sunk by the PMIC, pin at 0.11 to 0.25 V |
| trim[2:0] | input | static CMOS levels |
| iemon | analog output | energy copy, sinks current from a pin held at 0.3 to 0.9 V |
| det | output | comparator decision, CMOS output on vdda into one standard-cell input and 1 pF of route, 10% to 90% edges under 1 us |
| clk, rst_n, code[7:0], wake_clr | logic input | 32.768 kHz, reset, wake code (bit 7 sent first), clear level held until `wake` falls |
| wake | logic output | set on a new match, held until `wake_clr` |

## Drawn core

The squarer and `rect_mirror` are drawn by one Magic script, `scripts/layout_core.tcl` (`make layout`), which reads each cell's devices from its netlist and places them in one row in common centroid, with shorted dummies at the ends of every matched group, a substrate-tie ring, and every port labelled on metal. The loop devices sit as A B C D D C B A. The views go to `build/layout/`, and `make layout_png` redraws the pictures below with KLayout's Python module (`$PYTHON_EXE`), because Magic's PNM plot shows only a few layers of this kit.

![squarer layout](doc/layout_squarer.png)

![rect_mirror layout](doc/layout_rect_mirror.png)

`signoff/rubberwake_core.toml` signs off both cells: DRC with the kit's KLayout deck, LVS with Magic and netgen, and the row `squarer_law` on the extracted netlist, with Iin driven into the mirror's inputs and through the loop (`benches/core_law.sp`). `signoff/rubberwake.toml` gives both cells their layout keys, so every row there simulates the extracted core with the other cells as schematics.

## Results

Every figure below comes from `signoff run` inside `.ci/run` on a clean clone of commit 5ca1dfc on 2026-12-25 (SIGNOFF OPEN on `rubberwake`, SIGNOFF PASS on `rubberwake_core`). The squarer and `rect_mirror` are simulated from their extracted layouts, and every other cell from its schematic with junction areas and estimated wire loads. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs) and fast_hot (ff, 1.32 V, 70 C, bcs).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| wake_typical: 10 mV frame latency, end of last bit to `wake` | at most 2000 us | 423.0 us | | | met |
| wake_10mv: the same at every corner | at most 2000 us | 423.0 us | 423.0 us | 392.5 us | met |
| no_wake_3mv: wakes at 3 mV | 0 | 0 | 0 | 0 | met |
| wake_5mv (stretch, extracted core) | at most 2000 us | 392.5 us | | | met, gates nothing |
| squarer_law (models configuration) | at most 5 % | 0.87 % | 3.41 % | 0.69 % | met |
| squarer_law (core configuration, through the mirrors) | at most 5 % | 0.87 % | 3.36 % | 0.64 % | met |
| gain_spread: sigma/mean of the 10 mV energy, 30 samples | at most 0.10 | 0.098 | | | met |
| psr_no_toggle: det edges over 0.5 ms of supply ripple | 0 | 0 | 0 | 0 | met |
| psr_energy: energy shift under supply ripple | at most 10 % | 0.18 % | 0.26 % | 0.40 % | met |
| idle_current: vdda current at zero input | at most 1.2 uA | 0.766 uA | | | met |
| stability: worst phase margin | at least 45 deg | 48.4 deg | 49.0 deg | 47.9 deg | met |
| startup: settling after a 10 us ramp, kit nMOS sink | at most 1000 us | 114 us | 109 us | 105 us | met |
| model_agreement: model against transistors, energy at 5 and 10 mV, the worse | at most 10 % | 6.70 % | | | met |
| logic_bench: self-checking testbench around the model, 23 cases | 0 failures | 0 | | | met |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | | | met |
| logic_route: routing violations of the stock flow | 0 | 0 | | | met |
| logic_setup: worst setup slack over the flow's slow and fast corners, 5% derate | at least 0 ns | 15256 ns | | | met |
| logic_hold: worst hold slack, the same | at least 0 ns | 0.113 ns | | | met |

The project's own rows are below. The rectifier rows run `benches/rectifier_dr4.sp` at each corner at 0 and 70 C and at 1.08 and 1.32 V, and the figure is the worst of the four. The model's threshold rows come from the `model` bench, which fits the model at each corner's process and holds the trimmed code over supply and temperature. The damper rows come from `benches/damper.sp` on the damper cell alone, which is not yet joined to the front end. The correlator rows come from the frame sweep (`tests/logic/frames_tb.sv`, RTL in Verilator).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| rectifier_idle: output at zero input | at most 1 nA | 0.23 nA | 0.094 nA | 0.77 nA | met |
| rectifier_ms_4mv: delivered mean square against the ideal | 0.8 to 1.25 | 0.75 | 0.69 | 0.74 | unmet at 1.08 V, pending |
| rectifier_ms_10mv: the same at 10 mV | 0.8 to 1.25 | 0.78 | 0.75 | 0.75 | unmet at 1.08 V, pending |
| gain_spread_settled: energy drift before the window, every sample | at most 1 % | 0.023 % | | | met |
| psr_energy_settled: energy drift before the window | at most 1 % | 0.22 % | 0.22 % | 0.17 % | met |
| psr_idle_settled: zero-input energy drift before the ripple | at most 0.1 nA | 0.00003 nA | 0.0005 nA | 0 nA | met |
| psr_idle_det_low: det before the ripple at code 0 | at most 0.12 V | 4e-8 V | 7e-9 V | 4e-7 V | met |
| model_threshold_low: the model's threshold, trimmed at 1.2 V and 27 C, lowest over 1.08 to 1.32 V and 0 to 70 C | at least 3.5 mV | 3.70 mV | 3.64 mV | 3.64 mV | met |
| model_threshold_high: the same, highest | at most 4.8 mV | 4.34 mV | 4.19 mV | 4.47 mV | met |
| det_edge: slowest 10% to 90% edge of det into one standard-cell input and 1 pF | at most 1 us | 0.025 us | 0.029 us | 0.025 us | met |
| damper_off_r_lcp, damper_off_r_lcn: parallel resistance of each pin with damp low | at least 0.85 Mohm | 84500 / 272000 Mohm | 99500 / 871000 Mohm | 5370 / 5600 Mohm | met |
| damper_off_c_lcp, damper_off_c_lcn: parallel capacitance of each pin with damp low | at most 6 pF | 0.018 / 0.0048 pF | 0.018 / 0.0049 pF | 0.017 / 0.0047 pF | met |
| damper_ring_down_300mv: tank from 300 mV to 2.85 mV with the damper on | at most 133 us | 112.4 us | 120.2 us | 104.6 us | met |
| wake_neighbour_no_wake: code 0xFF, frame 0x7F one bit away, 10 mV | 0 wakes | 0 | | | met |
| correlator_false_wakes: one-bit neighbours of every code that wake, 4 phases, 3 bit rates, 6 det lags | 0 | 0 | | | met |
| correlator_own_misses: own frames of the same sweep that do not wake once | 0 | 0 | | | met |

The trim search reads each code's rising threshold on a 0.25 nA/ms ramp and picks code 4 at tt, 2 at slow_cold and 5 at fast_hot, with rising thresholds of 4.03, 3.89 and 4.03 mV at the trim conditions (`wake_10mv` output). The correlator decides the last bit of the code 0x35 six samples after `det` falls, so `wake` rises about 0.4 ms after the last bit, in steps of one clock period (30.5 us). `det` rises 66 to 78 us after the field comes on and falls 104 to 133 us after it goes off (`det_rise_us`, `det_fall_us`), which is later than the plan's 70 us and 110 us at some corners and is listed as `det_fall_timing`. Two planted faults are caught: `squarer_uncrossed_gates` (M3's gate on the wrong side of the loop) fails `squarer_law`, and `core_dummy_on_signal` (a dummy wired to a signal net in the layout script) fails LVS of the squarer. The third, `bias_no_startup` (no start-up device), fails `startup` at slow_cold, where the cell stays dead for the whole 2 ms. Without the start-up device the cell still starts through leakage at tt and fast_hot, inside the row's limit, so only slow_cold catches it. The fourth, `comparator_wide_reference` (the comparator's reference diode drawn 16 um wide instead of 8 um, so every threshold unit halves), fails `model_threshold_low` at every corner (2.86 to 2.94 mV). The logic fault `correlator_no_reset_hold` (the correlator's fill count loaded full at reset instead of cleared) fails `logic_bench` with one failure, and `correlator_lag_blind` (no allowance for `det`'s lags in the run boundaries) fails `correlator_false_wakes` with 23 false wakes.

The comparator drives `det` through a regenerative stage and two inverters on vdda, with every bench loading `det` with one standard-cell input and 1 pF (`doc/notes_frontend.md`), and `det_edge` holds its slowest 10% to 90% edge over the 10 mV frame under 1 us.

`benches/squarer_dynamic.sp` feeds the drawn squarer with a full-wave rectified 125 kHz current and prints its gain against the law: 0.83, 0.85 and 0.91 at 5, 12 and 30 nA peak at tt (`signoff sim signoff/rubberwake.toml squarer_dynamic --corner tt`, extracted squarer). No row holds it. The shortfall is listed as `squarer_drive_bandwidth`.

## Tools

The project needs the machine image's EDA tools: ngspice 45 with the Icarus bridge, xschem, Magic, KLayout with its Python module (`$PYTHON_EXE`, for the layout pictures only), Icarus Verilog, Verilator (for the correlator's frame sweep), Yosys and OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME` (platform ihp-sg13g2, for the correlator), Tcl, make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `make datasheet_plots` draws the datasheet's curves with gnuplot, and installs Debian's `gnuplot-nox` when gnuplot is missing. `signoff run` prints its verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, so CI lets it land, but nothing is signed off while a row stands there.

## Getting started

On a fresh machine of this image, this command builds everything and sends the 10 mV wake frame at the typical corner, printing the trim code, the threshold in mV and the latency:

    apt-get update && apt-get install -y tcl make && make wake

This command builds the logic and passes the tests of the law-error measurement, the trim search, the model's fit, the model, the flow's report reading, the plot tables and the correlator:

    apt-get update && apt-get install -y tcl make && make all test

`make signoff` runs the models configuration. `.ci/run` does all of this, prints the open items and runs `signoff run` on every configuration in `signoff/`. The last full run of `.ci/run` on a clean clone (commit 5ca1dfc) took 43 minutes (254 CPU minutes) on 8 cores, with nothing else running.

## Records

Runs too long for CI are make targets whose tables are committed under `doc/records/`, each with its command and date. The transistor records use the schematics of every cell, with their own corner headers where a crossing is not one of the three corners, except those made through `signoff sim`, which simulate the extracted core as CI does. The model records use the committed parameter files.

| target | table | what it shows |
|---|---|---|
| `make records_startup` | `startup.md` | a 1 ms ramp at slow_cold, and the sink turned on 200 us after the rail |
| `make powerup` | `powerup.md` | the rail ramped from 0 V with the filter capacitor discharged, at code 0 and at each corner's trimmed code; `det` and `wake` must stay low |
| `make frames_mismatch` | `frames_mismatch.md` | the 3 mV and 10 mV frames on 30 fixed-seed mismatch samples at tt, trimmed once at the typical process, with mismatch on every device |
| `make crossings` | `crossings.md` | each block's shortest bench at ss, 0 C, 1.32 V and ff, 70 C, 1.08 V with the passives at either extreme, and the frames with `ibias` at 45 and 55 nA |
| `make records_strong` | `strong_field.md` | the wake frame at 20, 30, 50 and 100 mV at every corner, schematics |
| `make noise` | `noise.md` | the front end's input noise from `.noise`, an estimate, at every corner |
| `make law_error` | `law_error.md` | the law error of every point of the extracted core at every corner (`signoff sim`) |
| `make supply_current` | `supply_current.md` | the idle current at tt over 1.08 to 1.32 V and 0 to 70 C (`signoff sim`, extracted core) |
| `make model_params` | `model_fit.md` | the model bench at every corner (`signoff sim`, extracted core), which also writes `model/params_*.txt` |
| `make records_model` | `threshold_trim.md`, `threshold_conditions.md`, `wake_amplitude.md`, `energy_amplitude.md` | the model's threshold against trim code, its held threshold over supply, temperature and the `ibias` limits, its wake probability and latency from 1 to 100 mV, and the filtered energy against input amplitude at tt from the model and from the transistors (`signoff sim`, extracted core) |
| `make datasheet_plots` | | the PNG curves of `doc/datasheet.md`, drawn from the tables above |

The bias current `ibias` must be 50 nA within ±10% over 0 to 70 C. A 10% error moves the threshold energy by about 6.5%, about 3% in input terms, because the pair's gain follows the tail to the power 0.68.

## Checks that are waived or not run

- The specification asks for a script of the project's own that measures two of the kit's rules (LU.b and the wide-metal spacing). It is waived, because the kit's KLayout DRC deck that `signoff` runs on the two drawn cells checks both: its logs of the core configuration show the rules LU.b, M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR executed, and both cells pass.
- Noise is an estimate from `.noise` at the zero-input operating point. The switching of the class-B rectifier is not in it.
- The strong-field frames decode up to 30 mV at every corner and fail from 50 mV, against the 10 to 300 mV of the plan. This is listed in `signoff/pending` as `strong_field_decode`.
- The transistor records other than those made through `signoff sim` use the schematics of every cell, while the CI rows simulate the drawn squarer and `rect_mirror` from their extracted layouts.
- The correlator's routed layout is not checked with the kit's DRC deck or by LVS, because the stock flow's `make lvs` fails as installed. The flow's own route check and `logic_route` stand for the routing.
- `signoff` notes that `gain_spread`, `psr_idle`, `psr_energy` and `idle_current` reach their operating point only through ngspice's transient fallback. The first three print the energy's drift before their window, held by the rows above; `idle_current` averages over 1.5 to 2 ms and prints no drift.

## Documents

- `doc/datasheet.md`: the user guide of the receiver, with its electrical characteristics and curves.
- `doc/design_review.rst`: the review of the plan, with the fix and the covering test of each case.
- `doc/failures.rst`: every design failure met, with its cause and fix.
- `doc/notes_frontend.md`, `doc/notes_logic.md`, `doc/notes_model.md`: design notes of the front end, the correlator and its flow, and the model.
- `doc/records/`: the record tables.
