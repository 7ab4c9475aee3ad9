#!/usr/bin/env tclsh
# Receiver model testbench in Icarus

source [file join [file dirname [info script]] bench_lib.tcl]
set root $bench::root
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic model_bench]
}
file mkdir $folder

# Check the sources and the parameter file
set parameters [file join $root model params_tt.txt]
set sources [list \
    [file join $root tests logic model_tb.sv] \
    [file join $root model rubberwake_model.sv] \
    [file join $root model rubberwake_tank.sv] \
    [file join $root rtl correlator.sv]]
foreach path [list $parameters {*}$sources] {
    if {![file readable $path]} {
        bench::fail "$path is missing"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        bench::fail "$tool not found on PATH"
    }
}

# Compile, and reject warnings, since they hide width and timescale slips
set image [file join $folder model_tb.vvp]
file delete -force $image
puts "logic_bench: compiling [llength $sources] files"
if {[catch {exec iverilog -g2012 -Wall -s model_tb -DMODEL_PARAMETERS="$parameters" \
                -I [file join $root tests logic] \
                -o $image {*}$sources 2>@1} message]} {
    bench::fail "iverilog: $message"
}
if {[regexp -nocase {warning} $message]} {
    bench::fail "iverilog printed warnings: $message"
}

# Run it, keeping the log beside the image
puts "logic_bench: running with [file tail $parameters]"
set started [clock seconds]
set status [catch {exec vvp -n $image 2>@1} output]
bench::write_text [file join $folder model_tb.log] $output
puts $output
if {$status} {
    bench::fail "vvp stopped before the end: [lindex [split $output \n] end]"
}

# Take the count, which the bench prints once as it finishes
set counts [regexp -all -line -inline {^failures = (\d+)$} $output]
if {[llength $counts] != 2} {
    bench::fail "the bench printed [expr {[llength $counts] / 2}] failure counts, exactly 1 needed"
}
puts "logic_bench: run time [expr {[clock seconds] - $started}] s"
puts "failures = [lindex $counts 1]"
