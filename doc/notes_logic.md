# Correlator logic notes

## Design

The correlator (`rtl/correlator.sv`) samples `det` at 32.768 kHz, 8.192 samples a bit at 4 kbit/s, through a 2-flop synchronizer. It measures each run of `det` in samples, cuts the run into bits, and shifts the bits into a register of `CODE_BITS` bits, newest at bit 0. `code[7]` is sent first, so a whole code in the register has `code[7]` at its top. A match is the register equal to a non-zero code, so code 0x00 never wakes.

| port | direction | use |
|---|---|---|
| clk | input | 32.768 kHz sample clock |
| rst_n | input | active-low asynchronous reset, released on a clock edge |
| det | input | comparator decision, asynchronous to clk |
| code[CODE_BITS-1:0] | input | static wake code, MSB sent first |
| wake_clr | input | clear level from the PMIC, asynchronous to clk |
| wake | output | set on a new match, held until cleared |

`det` does not follow the field exactly. At 10 mV it rises 62 to 79 µs after the field comes on and falls 98 to 150 µs after it goes off, over the corners and crossings, so a high run of `det` lasts its bits plus the lag difference d (20 to 88 µs) and a low run its bits minus d. One sample a bit cannot tell seven on bits stretched by d from eight, so every run is cut into bits at boundaries that allow for d. A high run holds n bits once it reaches the first sample count past (n − ½) bits plus 44 µs, and a low run past (n − ½) bits minus 44 µs. These boundaries lie midway for d from 0 to 88 µs at bit rates within ±2%. The boundaries of one and two bits have room to sit at 10 µs instead, which keeps the frames of weak fields inside them (d is −66 µs at 5 mV, where `det` rises late and falls early).

| bits | high run holds them from | low run holds them from | rise to rise spans them from |
|---|---|---|---|
| 1 | 5 samples | 6 samples | |
| 2 | 13 | 12 | 13 |
| 3 | 22 | 20 | 21 |
| 4 | 31 | 28 | 29 |
| 5 | 39 | 36 | 37 |
| 6 | 47 | 44 | 46 |
| 7 | 55 | 52 | 54 |
| 8 | 63 | 60 | 62 |
| 9 | 72 | | 70 |

A high run's bits are credited one boundary late, so its last bit waits for the low run that follows. A strong field stretches the high run by up to a whole bit and leaves a lone off bit shorter than 6 samples. When the next rise comes within 6 samples of the fall, the pair is settled from the rise-to-rise span, in which d cancels: the high run keeps at most the span less one bit, and the low run takes the rest, one or two bits. Otherwise the held bit is released at the sixth sample of the low run, together with the low run's first bit, and the low run's further bits follow at its own boundaries. A low run shorter than 6 samples that follows no held bit counts as one bit.

Decided bits wait in a queue of four and enter the register no closer than 8 samples apart, just under a bit, so a match lasts about one bit. Runs longer than nine bits saturate, so a steady `det` leaves the register at all ones or all zeros.

`wake` is set on the rising edge of the match only. A set starts a hold of 64 samples, during which matches are ignored, so one frame wakes once. `wake_clr` passes through its own 2-flop synchronizer, and `wake` is held low while the synchronized clear is high, so it falls 2 to 3 clock periods after the clear rises. A clear starts no hold. A new match that arrives while the synchronized clear is still high is kept and sets `wake` when the clear falls, so a frame whose match comes after the clear always wakes again.

Reset clears the register, and matches count only once `CODE_BITS` bits decided after reset have entered it, because the cleared register would otherwise match a code that begins with zeros. A frame cut by a reset therefore does not wake. With `det` low the register is full about 65 samples (1.97 ms) after `rst_n` rises. The reset itself is released through two flops, so every flop leaves reset on the same edge.

A 16-bit code is the parameter `CODE_BITS = 16`, with the same boundaries up to 17 bits. The bit-rate error of a run grows with its length, so runs of more than about eight bits do not hold ±2% over the whole lag range.

## Timing that verification needs

| figure | value |
|---|---|
| `wake` after the match reaches the register | 1 clock period |
| bits into the register | at most one every 8 samples |
| `wake` fall after `wake_clr` rises | 2 to 3 clock periods |
| hold after a set | 64 samples (1.95 ms) |
| matches after reset | once `CODE_BITS` bits decided since reset are in the register, about 65 samples (1.97 ms) with `det` low |

A bit is decided only when its run has ended or grown past the next boundary, and the last bit of a high run waits 6 samples into the low run, so `wake` rises after the frame's last bit has ended. With a `det` that follows the field exactly, the latency from the end of the last bit to the rising edge of `wake` is 264 to 302 µs in `tests/logic/correlator_tb.sv`. The receiver's own `det` adds its lags, and the 10 mV frame wakes 423 µs after its last bit at tt and slow_cold and 392 µs at fast_hot (`wake_10mv` in CI of commit 5ca1dfc, extracted core).

With the lag difference stepped by 8 µs at two clock phases and at nominal and ±2% bit rates, every own frame woke once and no one-bit neighbour woke from −32 to +104 µs, and both failed from −40 and +112 µs (run once in a scratch copy of the frame sweep, not part of the test set). The rows hold 0 to 88 µs, so the margin is 32 µs below and 16 µs above. Near the threshold `det` rises late and falls early, and the lag difference drops below −32 µs. The model then decodes no 4 mV frame at any corner and every 4.5 mV frame (`make records_model`, `doc/records/wake_amplitude.md`). The receiver's 5 mV frame at tt, at −66 µs, decodes because 0x35 has runs of one and two bits only, whose boundaries sit lower (`wake_5mv`).

A nominal frame lasts 65.5 samples, just longer than the 64-sample hold. A second frame sent back to back after a clear wakes again at the nominal rate and at −2%, but at +2% (64.2 samples a frame) its match falls inside the hold at 7 of 8 clock phases (run once in a scratch testbench, not part of the test set). Frames repeated with a gap of one bit or more are not affected.

## Co-simulation in ngspice

The receiver deck runs the compiled correlator inside ngspice through the XSPICE `d_cosim` model with Icarus (`simulation="ivlng"`). `spice/correlator_cosim.spice` holds the subcircuit `correlator_digital` with the ports `vdda vssa clk rst_n det wake_clr code7 ... code0 wake`, all analog nodes. Inside it:

- an `adc_bridge` turns each input into a logic level with its threshold at vdda/2, taken from a controlled source that draws no current from vdda (100 ps delay),
- `d_cosim` runs `build/logic/correlator.vvp` (1 ns output delay),
- a `dac_bridge` with 10 ns edges, scaled to vdda, drives `wake` through 1 kΩ.

Icarus's bridge hands the d_cosim inputs to the first input port of the top module with the first listed bit as the MSB. The wrapper `rtl/correlator_cosim.sv` therefore has one input vector and one output vector:

| `in` bit | signal |
|---|---|
| 11 | clk |
| 10 | rst_n |
| 9 | det |
| 8 | wake_clr |
| 7 to 0 | code[7] to code[0] |

`out[0]` is `wake`. The wrapper and the correlator use a timescale of 1 ns, which sets the step of the Icarus clock in the co-simulation.

The model card names the compiled file as `$ROOT/build/logic/correlator.vvp`, where `$ROOT` is replaced by the project root when the benches are run for sign-off. For a run by hand, copy `spice/correlator_cosim.spice` into your run folder with `$ROOT` replaced by the absolute path of the project.

`ivlng` needs these files, all of which the ngspice installation provides in `/usr/local/lib/ngspice`: `ivlng.so` (loaded by `d_cosim`), `libvvp.so` (the Icarus run time as a library) and `ivlng.vpi` (the module that connects the ports). The project itself provides only the `.vvp` file, compiled with the wrapper as the only root module:

    iverilog -g2012 -Wall -s correlator_cosim -o build/logic/correlator.vvp rtl/correlator_cosim.sv rtl/correlator.sv

## Receiver model testbench

`tests/logic/model_tb.sv` drives the real-number receiver model (`model/rubberwake_model.sv`) through the tank model with the PMIC's levels: `vdda` at 1.2 V, `ibias` at 50 nA, a 32.768 kHz clock, and `trim` at the `trim_code` of `model/params_tt.txt`. The model holds the same `rtl/correlator.sv` that the flow routes. Frames carry the code 0x35 bit 7 first at 4 kbit/s, a 1 as the field on, at 10 mV peak unless the table says otherwise. Each case starts from a reset, waits until the register has filled, and starts its frame at its own phase against `clk`. The testbench prints `failures = N` when it finishes, and it stops with no count after 2 s of simulated time.

| case | stimulus | passes when |
|---|---|---|
| `wake_10mv` | one frame | `wake` rises once, at most 2000 µs after the last bit ends |
| `no_wake_3mv` | one frame at 3 mV | no rise |
| `reversed_code` | 0xAC against the code 0x35 | no rise |
| `code_zero_*` | code 0x00, with the frames 0x35, 0xAA and 0xFF and with silence | no rise |
| `rate±2%_phase0` to `3` | bits of 250 µs/1.02 and 250 µs/0.98, four phases against `clk` | one rise within the same limit |
| `clear_point0` to `4` | a first frame wakes, then `wake_clr` is asserted between 400 µs before and 1750 µs into a second frame, off the clock grid, and released up to 700 µs after that frame ends | `wake` falls while the clear is held, then rises exactly once |
| `reset_point0`, `1` | `rst_n` low for 2.3 clock periods at 503 µs (after two bits) and 1125 µs into a frame, then a whole frame | no rise from the cut frame, one rise from the next |
| `wake_100mv` | one frame at 100 mV | one rise within the same limit |

In `clear_point3` and `clear_point4` the second frame matches while the clear is held, so `wake` rises from the kept match after the release. In the other three the frame matches after the release. A reset after the first two bits of 0x35 leaves the cleared register standing in for the code's two leading zeros, so `reset_point0` would wake if matches counted before the register had filled.

`scripts/logic_bench.tcl` compiles the testbench, the model, the tank model and the correlator with `iverilog -g2012 -Wall`, runs `vvp` and prints the count. A warning, an early stop or a missing count fails the script.

| case | result |
|---|---|
| `wake_10mv` | latency 377.4 µs |
| `rate±2%_*` | latency 354.1 to 380.7 µs |
| `wake_100mv` | latency 247.3 µs |
| `no_wake_3mv`, `reversed_code`, `code_zero_*` | no rise |
| `clear_point*` | `wake` falls 63 to 87 µs after the clear and rises once, 2355 to 2790 µs into the second frame |
| `reset_point*` | no rise from the cut frame, latency 379.0 µs for the next |

These figures come from the model with its typical parameters (`signoff sim signoff/rubberwake.toml logic_bench --corner tt` on commit 7c5b16c, `failures = 0`, 23 cases in 25 s). The planted fault `correlator_no_reset_hold` loads the fill count full at reset. On a patched copy `reset_point0` fails because the cut frame wakes, and the bench prints `failures = 1`.

## Frame sweep

`tests/logic/frames_tb.sv` runs the correlator alone in 72 lanes, one for each of four clock phases, three bit rates (nominal and 2% fast and slow) and six `det` lags: exact, 62/98, 62/150, 79/98, 79/150 and 80/135 µs on the rise and fall, the ends of the receiver's ranges at 10 mV. Each lane sends every non-zero code its own frame and each frame one bit away from it that holds the code in no 8-bit window of idle, frame and idle, every frame after a reset and 2.5 ms of idle. An own frame must wake once, at most 2000 µs after its last bit, and a neighbour must not wake. `scripts/correlator_frames.tcl` builds it with Verilator (`--binary --timing`), fails on any warning but the one that notes the sweep's computed delays, runs it and prints `own_misses` and `false_wakes`, which the rows `correlator_own_misses` and `correlator_false_wakes` hold at 0. The sweep sends 161208 frames, and the build and the run take about 45 s of one core. The planted fault `correlator_lag_blind` sets both lag allowances to zero, and the sweep then counts 13 missed own frames and 23 false wakes.

## Stock flow

`scripts/logic_flow.tcl` takes `rtl/correlator.sv` (top `correlator`, `CODE_BITS` 8) through the kit's stock OpenROAD-flow-scripts under `$FLOW_HOME` on the ihp-sg13g2 platform, on 2 cores. The design's configuration, its SDC and two platform overrides are in `flow/correlator/`. Everything the flow writes goes to `build/flow`, which the script empties before each run. Yosys reads the RTL through `read_slang`.

| setting | value | reason |
|---|---|---|
| `CORNERS` | `slow fast` (Liberty at 1.08 V and 125 C, 1.32 V and −40 C) | the flow repairs only one corner otherwise |
| `HOLD_SLACK_MARGIN` | 0.1 ns | |
| `DIE_AREA`, `CORE_AREA` | 140 µm square, with a 100 µm core 20 µm inside | the power ring needs a core of at least 100 µm |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 µm | the Liberty's fanout limit of 8 binds the clock tree too |
| `MAKE_TRACKS` | Metal1 to Metal5 at 0.48 µm in x and 0.42 µm in y | the platform's tracks miss the cells' grid |
| `FASTROUTE_TCL` | layer adjustment of 0.3 | |
| `FILL_CELLS` | `sg13g2_fill_1`, `sg13g2_fill_2` | decap cells break M1.b |
| `OR_SEED` | 1 | |

The SDC puts a 32.768 kHz clock on `clk` and derates every cell and net delay by 0.95 early and 1.05 late. `det`, `wake_clr` and `rst_n` pass 2-flop synchronizers and `code` is static, so each input has an input delay of at most half a period and at least 0 rather than a false path. `wake` has an output delay of half a period. The worst setup path therefore runs from an input, and its slack is about half a period.

After the flow, `flow/correlator/corner_sta.tcl` loads `6_final.odb` and the flow's extracted `6_final.spef` into OpenROAD once for each corner, with that corner's Liberty alone, and reports the worst setup and hold slack. The script prints the worse of the two corners for each. `route_violations` is the router's last violation count plus the nets that fail the last antenna check in `5_2_route.log`. A third run with the typical Liberty (1.2 V, 25 C) gives the power. It assumes that every input toggles 0.1 times a clock period at a duty of 0.5, carried through the logic by OpenSTA, and the current is that power divided by 1.2 V.

| figure | value | where |
|---|---|---|
| `route_violations` | 0 | |
| `setup_slack_ns` | 15256.08 | slow |
| `hold_slack_ns` | 0.113 | fast |
| `logic_power_uw` | 0.336 | typical Liberty |
| `logic_current_ua` | 0.280 | typical Liberty |

These figures come from `signoff sim signoff/rubberwake.toml logic_flow --corner tt` on commit d1d31ec. They describe the routed layout with the flow's extracted parasitics. The run took 183 s. Synthesis gives 481 cells, 63 of them flip-flops, in 7520 µm² of the 100 µm core. Leakage is 92 nW of the typical power, and at the slow Liberty's 125 C it grows to 407 nW. The flow's GDS is not checked with the kit's DRC deck, and no LVS is run, because the flow's `make lvs` fails as installed.

## Building and running

| command | result |
|---|---|
| `tclsh scripts/build_logic.tcl` | checks the three bridge files, writes `build/logic/correlator.vvp`, fails on an error or a warning |
| `tclsh tests/logic/run.tcl` | compiles and runs both testbenches in `build/logic/tests`, last line `N passed, N failed` |
| `signoff sim signoff/rubberwake.toml wake_10mv --corner tt` | runs the receiver with the correlator in `d_cosim`, prints `trim_code`, `latency_us` and `wakes` |
| `signoff sim signoff/rubberwake.toml logic_bench --corner tt` | runs the receiver model testbench in Icarus, prints `failures` |
| `signoff sim signoff/rubberwake.toml correlator_frames --corner tt` | sends every code its own frame and each one-bit neighbour in Verilator (`tests/logic/frames_tb.sv`), prints `own_misses` and `false_wakes` |
| `signoff sim signoff/rubberwake.toml logic_flow --corner tt` | runs the stock flow into `build/flow`, prints `route_violations`, `setup_slack_ns`, `hold_slack_ns`, `logic_power_uw` and `logic_current_ua` |
| `tclsh tests/run.tcl` | includes the tests of the flow's report reading, with their cases in `tests/cases/flow_*` |

In the wake benches, `det` passes through the input of `sg13g2_buf_1`, whose output feeds `correlator_digital`, as the comparator drives it in the receiver.

`tests/logic/correlator_tb.sv` runs 42 cases: the code at nominal and ±2% bit rates at four clock phases, a `det` that is correct only 60 µs around each bit centre at eight phases (these eight fail and are listed misses in `signoff/pending`, which `tests/logic/run.tcl` reads), the reversed code, code 0xAC, code 0x00 against silence and random bits, a clear during the match, a steady match, a repeated pattern inside the hold, a clear at five points of a second frame, reset in a frame, reset while `wake` is set, six clears at random offsets to the clock, and the 16-bit code. `tests/logic/reset_tb.sv` holds every input but `rst_n` unknown during reset, then runs 400 cycles of random inputs for each of four seeds, and counts unknown values of `wake` and of the wrapper's `out`.

Each of these slips in a scratch copy of the correlator made `correlator_tb` or the model testbench fail: no hold after a set, no fill after reset, no edge detection, no kept match during a clear, a hold after a clear, no check of code 0x00, a one-flop clear synchronizer, the register shifted the wrong way, no settling from the rise-to-rise span (the model's 100 mV frame), and no spacing of the decided bits (the clear during a match). Boundaries with no allowance for the lag passed both testbenches and failed the frame sweep, which is the planted fault `correlator_lag_blind`. A correlator whose `wake` has no reset made the reset test fail.

## Problems met

| problem | cause | fix |
|---|---|---|
| ngspice could not load the OSDI models or `cornerMOSlv.lib` | `PDK` in the shell named another kit | export `PDK=ihp-sg13g2` before each run |
| `let` in the control block failed on the threshold | `.param` values are not visible in `.control`, and `>` is not a comparison in `let` | `.csparam threshold` and `gt` |
| the testbench hung when `wake` never rose | unbounded `wait` | waits with a limit and a 1 s watchdog that stops with `$fatal` |
| two unknown outputs in the reset test at the first sample | `rst_n` initialised to 0 at time zero gives no falling edge, so the flops were never reset | the reset test starts `rst_n` unknown and then drives it low |
| co-simulation dead in a second analysis | see below | a co-simulated transient must be the first analysis of its ngspice process |
| `Unable to bind variable` when the model testbench passed its parameter file to the model | Icarus 13 passes only a literal to a `parameter string` of an instance | `scripts/logic_bench.tcl` gives the path as the macro `MODEL_PARAMETERS` |

## Limits of the co-simulation

Icarus runs only in the first analysis of an ngspice process. A second `tran`, with or without `reset`, and a `tran` after an `op` print `mismatched XSPICE/co-simulator input counts: 12/0` and leave `wake` low. The run time stays loaded after the first run, so the bridge finds no ports the second time. A trim search and the frame that uses the trimmed code must therefore run in separate ngspice processes.

A missing `.vvp` file only prints `Unable to open input file` and the same count warning, and the deck then reports `wakes = 0` and `latency_us = 1e9`, which fails. Build the logic before any deck that co-simulates it, because a stale `.vvp` file is used without a warning.
