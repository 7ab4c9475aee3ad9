#!/usr/bin/env tclsh
# Receiver model testbench in Icarus

source [file join [file dirname [info script]] bench_lib.tcl]
set root $bench::root
set folder [bench::run_folder model_bench]

# Check the parameter file
set parameters [file join $root model params_tt.txt]
if {![file readable $parameters]} {
    bench::fail "$parameters is missing"
}

# Compile and run, rejecting warnings, since they hide width and timescale slips
set sources [list \
    [file join $root tests logic model_tb.sv] \
    [file join $root model rubberwake_model.sv] \
    [file join $root model rubberwake_tank.sv] \
    [file join $root rtl correlator.sv]]
set started [clock seconds]
puts "logic_bench: parameters [file tail $parameters]"
set output [bench::icarus model_tb [file join $folder model_tb.vvp] $sources \
    [list -DMODEL_PARAMETERS="$parameters" -I [file join $root tests logic]]]

# Take the count, which the bench prints once as it finishes
if {[catch {set failures [bench::count $output failures]} message]} {
    bench::fail $message
}
puts "logic_bench: run time [expr {[clock seconds] - $started}] s"
puts "failures = $failures"
