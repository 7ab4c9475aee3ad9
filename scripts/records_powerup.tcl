#!/usr/bin/env tclsh
# Power-up record

source [file join [file dirname [info script]] records_lib.tcl]
set root $records::root
set out [file join $root build records powerup]
file delete -force $out

# List the corners as process, temperature, supply, passives and the code that the wake benches' trim search picks there
set corners {
    {tt tt 27 1.2 typ 4}
    {slow_cold ss 0 1.08 wcs 2}
    {fast_hot ff 70 1.32 bcs 5}
}
set template [records::read_text [file join $root benches powerup.sp]]
set jobs {}
set cases {}
foreach corner $corners {
    lassign $corner where process temp vdd passives trimmed
    foreach code [list 0 $trimmed] {
        lappend cases [list ${where}_code$code $where $process $temp $vdd $passives $code]
    }
}
foreach case $cases {
    lassign $case name where process temp vdd passives code
    set folder [file join $out $name]
    file mkdir $folder
    set header [records::header [file join $folder header.spice] $process $temp $vdd $passives 1]
    set netlist [records::netlist [file join $folder cells.spice]]
    if {[catch {
        set cosim [bench::cosim_card $folder]
        set deck [bench::fill $template [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @COSIM@ $cosim]]
        set deck [bench::set_params $deck [list trim $code]]
    } message]} {
        records::fail "powerup.sp: $message"
    }
    records::write_text [file join $folder powerup.sp] $deck
    lappend jobs [list $name $folder {} [list sh -c "cd [records::quote $folder] && ngspice -b powerup.sp"]]
}
set results [records::run $jobs]

# Tabulate, failing any corner where det or wake rose
set names {det_high_us det_peak_v wakes energy_peak_na energy_final_na}
set rows {}
set failures 0
foreach case $cases {
    lassign $case name where process temp vdd passives code
    lassign [dict get $results $name] status text
    set row [list $where $process $temp $vdd $passives $code]
    set values [records::figures $text $names]
    if {"missing" in $values} {
        set status failed
    }
    lassign $values det_high peak wakes
    if {$status eq "ok" && ($det_high > 0 || $wakes > 0)} {
        set status failed
    }
    if {$status ne "ok"} {
        incr failures
    }
    lappend rows [list {*}$row $status {*}$values]
}
records::table [file join $root doc records powerup.md] "Power-up record" \
    "The rail ramps from 0 V to the corner's supply in 10 us at zero input, so the filter capacitor starts discharged. The bias is sunk by a kit nMOS mirror with a 50 nA reference, each corner runs at code 0 (the lowest threshold) and at the code that the trim search of the wake benches picks there, the clock starts 10 us after the ramp and reset is released at 50 us. Each run lasts 2.5 ms. A run passes when `det` never rises above half the rail and `wake` never rises. The energy figures are read from the `iemon` copy." \
    "make powerup" \
    {corner process temp_c vdd_v passives code status det_high_us det_peak_v wakes energy_peak_na energy_final_na} $rows
if {$failures > 0} {
    records::fail "$failures of [llength $cases] runs failed"
}
