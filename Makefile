# rubberwake build

CONFIG := signoff/rubberwake.toml

.PHONY: all netlist logic test wake signoff clean records_startup powerup crossings frames_mismatch
.PHONY: model_params records_model records_strong noise law_error supply_current datasheet_plots

all: netlist logic layout

# Netlist every leaf cell into build/xschem
netlist:
	tclsh scripts/netlist.tcl

# Draw the core cells into build/layout; layout_png redraws their pictures in doc
.PHONY: layout layout_png
layout: netlist
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/layout_core.tcl

layout_png: layout
	$(PYTHON_EXE) scripts/layout_png.py

# Compile the correlator for d_cosim into build/logic
logic:
	tclsh scripts/build_logic.tcl

# Run the measurement and logic tests
test:
	tclsh tests/run.tcl

# Send the 10 mV wake frame at the typical corner
wake: all
	signoff sim $(CONFIG) wake_10mv --corner tt

# Run the whole sign-off
signoff: all
	signoff run $(CONFIG)

# Record the slow-ramp and late-sink start-up runs in doc/records
records_startup: netlist
	tclsh scripts/records_startup.tcl

# Record the receiver's power-up at zero input in doc/records
powerup: all
	tclsh scripts/records_powerup.tcl

# Run every block's shortest testbench at the crossings, and the wake frames at the bias current limits
crossings: all
	tclsh scripts/records_crossings.tcl

# Send the 3 mV and 10 mV frames to 30 mismatch samples
frames_mismatch: all
	tclsh scripts/records_frames.tcl

# Fit the model at every corner into model/params_*.txt and doc/records/model_fit.md
model_params: all
	tclsh scripts/model_params.tcl

# Record the model's thresholds and wake probability from the committed parameters
records_model: logic
	tclsh scripts/records_model.tcl

# Send the 20 to 100 mV frames at every corner
records_strong: all
	tclsh scripts/records_strong.tcl

# Estimate the front end's input noise from .noise at every corner
noise: netlist
	tclsh scripts/records_noise.tcl

# Record the drawn core's law error at every point of its sweep
law_error: all
	tclsh scripts/records_law.tcl

# Draw the datasheet's curves from the record tables into doc, installing gnuplot-nox where gnuplot is missing
datasheet_plots:
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox || (apt-get update && apt-get install -y gnuplot-nox)
	tclsh scripts/datasheet_plots.tcl

# Record the idle current at tt over the supply and temperature ranges
supply_current: all
	tclsh scripts/records_supply.tcl

clean:
	rm -rf build
