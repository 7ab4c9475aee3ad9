#!/usr/bin/env tclsh
# Start-up records

source [file join [file dirname [info script]] records_lib.tcl]
set out [file join $records::root build records startup]
file delete -force $out

# List the cases: a slow ramp, and a sink that turns on 200 us after the rail
set cases {
    {slow_ramp slow_cold {ramp=1m} "1 ms ramp"}
    {late_sink_tt tt {sink_on=210u} "sink on 200 us after the 10 us ramp"}
    {late_sink_slow_cold slow_cold {sink_on=210u} "sink on 200 us after the 10 us ramp"}
    {late_sink_fast_hot fast_hot {sink_on=210u} "sink on 200 us after the 10 us ramp"}
}
set jobs {}
foreach case $cases {
    lassign $case name corner assignment
    set folder [file join $out $name]
    lappend jobs [list $name $folder {} [list signoff sim signoff/rubberwake.toml startup --schematic \
        --corner $corner --at $assignment --out [file join $folder sim] -j 1]]
}
set results [records::run $jobs]

# Tabulate each run's figures from its ngspice log
set names {settle_us ready_us sink_na ratio_tail ratio_rect ratio_servo ratio_iref ratio_square ratio_filter ratio_compare vcm_v}
set rows {}
set failures 0
foreach case $cases {
    lassign $case name corner assignment words
    lassign [dict get $results $name] status
    set logs [glob -nocomplain [file join $out $name sim spec startup * run.log]]
    set text [expr {[llength $logs] == 1 ? [records::read_text [lindex $logs 0]] : ""}]
    set values [records::figures $text $names]
    if {"missing" in $values} {
        set status failed
    }
    set row [list $words $corner {*}$values]
    set settle [lindex $row 2]
    if {$status ne "ok" || ![string is double -strict $settle] || $settle > 1000} {
        set status failed
        incr failures
    }
    lappend rows [linsert $row 2 $status]
}
records::table [file join $records::root doc records startup.md] "Start-up records" \
    "Each run powers the receiver at zero input with the bias sink of the startup testbench (a kit nMOS mirror behind 100 Mohm and 1 pF). The settling time is counted from the later of the ramp end and the sink turn-on until every bias output stays within 5% of its design ratio to the sink current, the sink within 10% of its 50 nA reference and vcm within 0.2 to 0.4 V. The ready time is the same instant counted from the start of the ramp, and 1e9 means that the cell never settled. A run passes at 1000 us or less." \
    "make records_startup" \
    {case corner status settle_us ready_us sink_na tail rect servo iref square filter compare vcm_v} $rows
if {$failures > 0} {
    records::fail "$failures of [llength $cases] runs failed"
}
