#!/usr/bin/env tclsh
# Correlator logic tests

set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here .. ..]]
set work_dir [file join $root build logic tests]

set passed 0
set failed 0

proc note {message} {
    puts "run.tcl: $message"
    flush stdout
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed == 0 ? 0 : 1}]
}

# Compile and run one testbench, return its output or an empty string
proc simulate {name sources} {
    global work_dir failed here
    set vvp_file [file join $work_dir $name.vvp]
    file delete -force $vvp_file
    note "compiling $name"
    if {[catch {exec iverilog -g2012 -Wall -I $here -s $name -o $vvp_file {*}$sources 2>@1} log]} {
        puts $log
        note "FAIL $name does not compile"
        incr failed
        return ""
    }
    if {[regexp -nocase {warning} $log]} {
        puts $log
        note "FAIL $name compiles with warnings"
        incr failed
        return ""
    }
    note "running $name"
    set status [catch {exec vvp -n $vvp_file 2>@1} output]
    puts $output
    if {$status} {
        note "$name exited with an error"
    }
    return [list $status $output]
}

if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
    note "FAIL iverilog or vvp not found on PATH"
    incr failed
    finish
}
file mkdir $work_dir

set correlator [file join $root rtl correlator.sv]
set wrapper [file join $root rtl correlator_cosim.sv]

# Self-checking testbench, counted case by case
set result [simulate correlator_tb [list [file join $here correlator_tb.sv] $correlator]]
if {$result ne ""} {
    lassign $result status output
    set summaries [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $output]
    if {[llength $summaries] == 3} {
        lassign $summaries -> case_passed case_failed
        incr passed $case_passed
        incr failed $case_failed
        if {$status && $case_failed == 0} {
            note "FAIL correlator_tb exited with an error after 0 failed cases"
            incr failed
        }
    } else {
        note "FAIL correlator_tb printed no summary line"
        incr failed
    }
}

# Reset test, one case
set result [simulate reset_tb [list [file join $here reset_tb.sv] $wrapper $correlator]]
if {$result ne ""} {
    lassign $result status output
    if {!$status && [regexp -line {^unknown_outputs = 0$} $output]} {
        note "PASS reset_tb"
        incr passed
    } else {
        note "FAIL reset_tb"
        incr failed
    }
}

finish
