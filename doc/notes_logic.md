# Correlator logic notes

## Design

The correlator (`rtl/correlator.sv`) samples `det` at 32.768 kHz, 8.19 samples a bit at 4 kbit/s. `det` passes through a 2-flop synchronizer into a 58-sample shift register. Bit j of the code is compared with the sample round(8.192·j) samples back (0, 8, 16, 25, 33, 41, 49 and 57), so the taps stay within one sample of the bit centres over the frame. `code[7]` is sent first, so the oldest tap is compared with `code[7]` and tap 0 with `code[0]`. A match is all taps equal to the code with a non-zero code, so code 0x00 never wakes.

| port | direction | use |
|---|---|---|
| clk | input | 32.768 kHz sample clock |
| rst_n | input | active-low asynchronous reset, released on a clock edge |
| det | input | comparator decision, asynchronous to clk |
| code[CODE_BITS-1:0] | input | static wake code, MSB sent first |
| wake_clr | input | clear level from the PMIC, asynchronous to clk |
| wake | output | set on a new match, held until cleared |

`wake` is set on the rising edge of the match only. A set starts a hold of 64 samples, during which matches are ignored, so one frame wakes once. `wake_clr` passes through its own 2-flop synchronizer, and `wake` is held low while the synchronized clear is high, so it falls 2 to 3 clock periods after the clear rises. A clear starts no hold. A new match that arrives while the synchronized clear is still high is kept and sets `wake` when the clear falls, so a frame whose match comes after the clear always wakes again.

After reset the hold counter starts at 64 samples. This also covers the time that the register needs to fill with real samples (60 samples with the synchronizer), because the cleared register would otherwise match a code that begins with zeros. A frame cut by a reset therefore does not wake, and a match counts only from 64 samples (1.95 ms) after `rst_n` rises. The reset itself is released through two flops, so every flop leaves reset on the same edge.

A 16-bit code is the parameter `CODE_BITS = 16`. Its taps follow the same rule (up to 123 samples back), and its post-reset hold grows to 126 samples so that the register fills first.

## Timing that verification needs

| figure | value |
|---|---|
| wake after the match reaches the register | 1 clock period |
| wake fall after `wake_clr` rises | 2 to 3 clock periods |
| hold after a set, and after reset | 64 samples (1.95 ms) |

The match comes as soon as the last bit has been sampled near its centre, so `wake` rises before the frame's last bit ends and the latency (end of the last bit to the rising edge of `wake`) is negative, about −107 to −162 µs with a clean `det` in the testbench. A limit written as a maximum latency must accept negative values.

A nominal frame lasts 65.5 samples, just longer than the 64-sample hold. A second frame sent back to back after a clear wakes again at the nominal rate and at −2%, but at +2% (64.2 samples a frame) its match falls inside the hold at 6 of 8 clock phases (run once in a scratch testbench, not part of the test set). Frames repeated with a gap of one bit or more are not affected.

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

## Building and running

| command | result |
|---|---|
| `tclsh scripts/build_logic.tcl` | checks the three bridge files, writes `build/logic/correlator.vvp`, fails on an error or a warning |
| `tclsh tests/logic/run.tcl` | compiles and runs both testbenches in `build/logic/tests`, last line `N passed, N failed` |
| `signoff sim signoff/rubberwake.toml wake_10mv --corner tt` | runs the receiver with the correlator in `d_cosim`, prints `trim_code`, `latency_us` and `wakes` |

In the wake benches, `det` passes through the input of `sg13g2_buf_1`, whose output feeds `correlator_digital`, as the comparator drives it in the receiver.

`tests/logic/correlator_tb.sv` runs 42 cases: the code at nominal and ±2% bit rates at four clock phases, a `det` that is correct only 60 µs around each bit centre at eight phases, the reversed code, code 0xAC, code 0x00 against silence and random bits, a clear during the match, a steady match, a repeated pattern inside the hold, a clear at five points of a second frame, reset in a frame, reset while `wake` is set, six clears at random offsets to the clock, and the 16-bit code. `tests/logic/reset_tb.sv` holds every input but `rst_n` unknown during reset, then runs 400 cycles of random inputs for each of four seeds, and counts unknown values of `wake` and of the wrapper's `out`.

Each of these slips in a scratch copy of the correlator made the testbench fail: no hold after a set, no hold after reset, no edge detection, no kept match during a clear, reversed taps, a hold after a clear, no check of code 0x00, a one-flop clear synchronizer, and taps every 8 samples. A correlator whose `wake` has no reset made the reset test fail.

## Problems met

| problem | cause | fix |
|---|---|---|
| ngspice could not load the OSDI models or `cornerMOSlv.lib` | `PDK` in the shell named another kit | export `PDK=ihp-sg13g2` before each run |
| `let` in the control block failed on the threshold | `.param` values are not visible in `.control`, and `>` is not a comparison in `let` | `.csparam threshold` and `gt` |
| the testbench hung when `wake` never rose | unbounded `wait` | waits with a limit and a 1 s watchdog that stops with `$fatal` |
| two unknown outputs in the reset test at the first sample | `rst_n` initialised to 0 at time zero gives no falling edge, so the flops were never reset | the reset test starts `rst_n` unknown and then drives it low |
| co-simulation dead in a second analysis | see below | a co-simulated transient must be the first analysis of its ngspice process |

## Limits of the co-simulation

Icarus runs only in the first analysis of an ngspice process. A second `tran`, with or without `reset`, and a `tran` after an `op` print `mismatched XSPICE/co-simulator input counts: 12/0` and leave `wake` low. The run time stays loaded after the first run, so the bridge finds no ports the second time. A trim search and the frame that uses the trimmed code must therefore run in separate ngspice processes.

A missing `.vvp` file only prints `Unable to open input file` and the same count warning, and the deck then reports `wakes = 0` and `latency_us = 1e9`, which fails. Build the logic before any deck that co-simulates it, because a stale `.vvp` file is used without a warning.
