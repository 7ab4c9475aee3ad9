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

# Take the testbench's listed misses from signoff/pending, as globs of case names
set listed {}
set pending_path [file join $root signoff pending]
if {[catch {set handle [open $pending_path]} message]} {
    note "FAIL cannot read $pending_path: $message"
    incr failed
    finish
}
foreach line [split [read $handle] \n] {
    if {[regexp {^correlator_tb\.(\S+)\s+\S} $line -> pattern]} {
        lappend listed $pattern
    }
}
close $handle

# Self-checking testbench, counted case by case
set result [simulate correlator_tb [list [file join $here correlator_tb.sv] $correlator]]
if {$result ne ""} {
    lassign $result status output
    set summaries [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $output]
    set cases [regexp -all -inline -line {^(PASS|FAIL) (\S+):} $output]
    if {[llength $summaries] != 3} {
        note "FAIL correlator_tb printed no summary line"
        incr failed
    } elseif {[llength $cases] / 3 != [lindex $summaries 1] + [lindex $summaries 2]} {
        note "FAIL correlator_tb reported [expr {[llength $cases] / 3}] cases against its count of [expr {[lindex $summaries 1] + [lindex $summaries 2]}]"
        incr failed
    } else {
        set matched {}
        foreach {-> verdict name} $cases {
            if {$verdict eq "PASS"} {
                incr passed
                continue
            }
            set pattern ""
            foreach candidate $listed {
                if {[string match $candidate $name]} {
                    set pattern $candidate
                }
            }
            if {$pattern eq ""} {
                incr failed
            } else {
                note "listed miss $name (signoff/pending, correlator_tb.$pattern)"
                dict incr matched $pattern
            }
        }
        foreach pattern $listed {
            if {![dict exists $matched $pattern]} {
                note "FAIL correlator_tb.$pattern is listed in signoff/pending, but no such case fails"
                incr failed
            }
        }
        if {$status && [lindex $summaries 2] == 0} {
            note "FAIL correlator_tb exited with an error after 0 failed cases"
            incr failed
        }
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
