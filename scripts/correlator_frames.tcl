#!/usr/bin/env tclsh
# Correlator frame sweep in Icarus

source [file join [file dirname [info script]] bench_lib.tcl]
set root $bench::root
set folder [bench::run_folder frames]

# Run the sweep, keeping its log beside the image
set sources [list [file join $root tests logic frames_tb.sv] [file join $root rtl correlator.sv]]
set started [clock seconds]
set output [bench::icarus frames_tb [file join $folder frames_tb.vvp] $sources]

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
