#!/usr/bin/env tclsh
# Correlator frame sweep in Verilator

source [file join [file dirname [info script]] bench_lib.tcl]
set root $bench::root
set folder [bench::run_folder frames]

# Run the sweep, keeping its log beside the binary
# The sweep's delays are computed as it runs, which Verilator notes as possibly zero; they never are.
set sources [list [file join $root tests logic frames_tb.sv] [file join $root rtl correlator.sv]]
set started [clock seconds]
set output [bench::verilator frames_tb $folder $sources -Wno-ZERODLY]

# Take each count, which the sweep prints once as it finishes
if {[catch {
    set own_misses [bench::count $output own_misses]
    set false_wakes [bench::count $output false_wakes]
} message]} {
    bench::fail $message
}
puts "correlator_frames: run time [expr {[clock seconds] - $started}] s"
puts "own_misses = $own_misses"
puts "false_wakes = $false_wakes"
