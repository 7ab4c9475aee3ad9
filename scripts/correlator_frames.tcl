#!/usr/bin/env tclsh
# Correlator frame sweep in Icarus

source [file join [file dirname [info script]] bench_lib.tcl]
set root $bench::root
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic frames]
}
file mkdir $folder

# Check the sources and tools
set sources [list [file join $root tests logic frames_tb.sv] [file join $root rtl correlator.sv]]
foreach path $sources {
    if {![file readable $path]} {
        bench::fail "$path is missing"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        bench::fail "$tool not found on PATH"
    }
}

# Compile, and reject warnings
set image [file join $folder frames_tb.vvp]
file delete -force $image
puts "correlator_frames: compiling [llength $sources] files"
if {[catch {exec iverilog -g2012 -Wall -s frames_tb -o $image {*}$sources 2>@1} message]} {
    bench::fail "iverilog: $message"
}
if {[regexp -nocase {warning} $message]} {
    bench::fail "iverilog printed warnings: $message"
}

# Run it, keeping the log beside the image
puts "correlator_frames: running"
set started [clock seconds]
set status [catch {exec vvp -n $image 2>@1} output]
bench::write_text [file join $folder frames_tb.log] $output
puts $output
if {$status} {
    bench::fail "vvp stopped before the end: [lindex [split $output \n] end]"
}

# Take each count, which the sweep prints once as it finishes
foreach name {own_misses false_wakes} {
    set counts [regexp -all -line -inline "^$name = (\\d+)\$" $output]
    if {[llength $counts] != 2} {
        bench::fail "the sweep printed [expr {[llength $counts] / 2}] $name counts, exactly 1 needed"
    }
    set figure($name) [lindex $counts 1]
}
puts "correlator_frames: run time [expr {[clock seconds] - $started}] s"
puts "own_misses = $figure(own_misses)"
puts "false_wakes = $figure(false_wakes)"
