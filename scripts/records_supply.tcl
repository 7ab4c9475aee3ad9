#!/usr/bin/env tclsh
# Supply current against supply and temperature

source [file join [file dirname [info script]] records_lib.tcl]
set root $records::root
set out [file join $root build records supply_current]
file delete -force $out

set supplies {1.08 1.2 1.32}
set temperatures {0 27 70}

# Run the idle_current row at tt over every supply and temperature
set folder [file join $out sim]
set command [list signoff sim signoff/rubberwake.toml idle_current --corner tt \
    --at vdd=[join $supplies ,] --at temp=[join $temperatures ,] --out $folder -j $records::parallel]
set results [records::run [list [list idle_current $out {} $command]]]
lassign [dict get $results idle_current] status text
if {$status ne "ok"} {
    records::fail "signoff sim of idle_current failed (see [file join $out run.log])"
}

# Take each run's supply and temperature from its own deck, and its current from its log
set rows {}
foreach run [lsort [glob -nocomplain -directory [file join $folder spec idle_current] -type d *]] {
    set deck [records::read_text [file join $run run.sp]]
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $deck -> temp] || ![regexp -line {^\.param\s+vdd=(\S+)\s*$} $deck -> vdd]} {
        records::fail "[file tail $run]: run.sp sets no .temp or no vdd"
    }
    set current [records::figure [records::read_text [file join $run run.log]] ivdda_ua]
    if {$current eq ""} {
        records::fail "[file tail $run]: no ivdda_ua in run.log"
    }
    foreach cell {squarer rect_mirror} {
        if {![string match "*\n* $cell, extracted by Magic\n*" [records::read_text [file join $run cells.spice]]]} {
            records::fail "[file tail $run]: $cell was not simulated from its extracted layout"
        }
    }
    lappend rows [list [format %g $vdd] [format %g $temp] $current]
}
if {[llength $rows] != [llength $supplies] * [llength $temperatures]} {
    records::fail "[llength $rows] runs, [expr {[llength $supplies] * [llength $temperatures]}] expected"
}
set rows [lsort -real -index 1 [lsort -real -index 0 $rows]]
set currents [lmap row $rows {lindex $row 2}]
set low [tcl::mathfunc::min {*}$currents]
set high [tcl::mathfunc::max {*}$currents]
records::say [format "%.3f to %.3f uA" $low $high]

records::table [file join $root doc records supply_current.md] "Supply current against supply and temperature" \
    "The idle\\_current testbench (`benches/idle_current.sp`) runs at the tt process at every combination of 1.08, 1.2 and 1.32 V and 0, 27 and 70 C through `signoff sim signoff/rubberwake.toml idle_current --corner tt --at vdd=... --at temp=...`. It averages the vdda current at zero input over 1.5 to 2 ms of a transient, apart from the standard-cell load on `det`. Its operating point is reached through ngspice's transient fallback. The current lies between [format %.3f $low] and [format %.3f $high] uA, against the specification's 1.2 uA at 1.2 V and 27 C." \
    "make supply_current" {vdd_v temp_c ivdda_ua} $rows \
    "the squarer and rect\\_mirror extracted by signoff from `make layout`, every other cell from its schematic"
