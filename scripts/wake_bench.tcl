#!/usr/bin/env tclsh
# Wake frame with trim search

source [file join [file dirname [info script]] bench_lib.tcl]
source [file join [file dirname [info script]] trim_search.tcl]
set root $bench::root

# Write a deck from its template, with its placeholders filled and its parameters set
proc write_deck {template replacements {assignments {}}} {
    return [bench::write_deck [file join $::root benches wake $template] $template $replacements $assignments]
}

if {[llength $argv] < 1 || ![string is double -strict [lindex $argv 0]]} {
    bench::fail "usage: tclsh scripts/wake_bench.tcl AMPLITUDE_MV \[NAME=VALUE ...\]"
}
set amplitude_mv [lindex $argv 0]
if {[catch {set overrides [bench::assignments [lrange $argv 1 end]]} message]} {
    bench::fail $message
}
if {[dict exists $overrides trim]} {
    set code [dict get $overrides trim]
    if {![string is integer -strict $code] || $code < 0 || $code >= $trim::codes} {
        bench::fail "trim=$code is not a code from 0 to [expr {$trim::codes - 1}]"
    }
}
foreach name {code frame} {
    if {[dict exists $overrides $name]} {
        set value [dict get $overrides $name]
        if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value > 255} {
            bench::fail "$name=$value is not a byte from 0 to 255"
        }
    }
}

# Time det against the frame's first burst of field
if {[dict exists $overrides frame]} {
    lassign [bench::first_burst [dict get $overrides frame]] burst_on burst_off
    dict set overrides burst_on $burst_on
    dict set overrides burst_off $burst_off
}
lassign [bench::setup] header netlist
set folder $bench::folder
if {[catch {set cosim [bench::cosim_card $folder]} message]} {
    bench::fail "correlator_cosim.spice: $message"
}

set corner [list @HEADER@ $header @NETLIST@ $netlist]

# Take a given trim code, or search the nearest code at the corner's process, 1.2 V and 27 C
if {[dict exists $overrides trim]} {
    puts "wake_bench: trim code $code given, no search"
    puts "trim_code = $code"
} else {
    set energy [bench::figure [bench::simulate [write_deck trim_energy.sp $corner]] energy_a]
    set text [bench::simulate [write_deck trim_thresholds.sp [list {*}$corner @ROOT@ $root]]]
    set thresholds {}
    for {set index 0} {$index < $trim::codes} {incr index} {
        lappend thresholds [bench::figure $text threshold_$index]
    }
    puts "wake_bench: energy at 4 mV $energy A, thresholds $thresholds A"
    if {[catch {set code [trim::nearest $energy $thresholds]} message]} {
        bench::fail "trim search: $message"
    }
    set threshold_mv [trim::threshold_mv $energy [lindex $thresholds $code]]
    puts [format "energy_4mv_na = %.6g" [expr {$energy * 1e9}]]
    puts "trim_code = $code"
    puts [format "threshold_mv = %.6g" $threshold_mv]
}

# Send the frame at the corner's supply and temperature
set assignments [dict merge [dict create amplitude ${amplitude_mv}m trim $code] $overrides]
set deck [write_deck frame.sp [list {*}$corner @ROOT@ $root @COSIM@ $cosim] $assignments]
set text [bench::simulate $deck]
puts "latency_us = [bench::figure $text latency_us]"
puts "wakes = [bench::figure $text wakes]"
puts "det_rise_us = [bench::figure $text det_rise_us]"
puts "det_fall_us = [bench::figure $text det_fall_us]"
puts "det_edges = [bench::figure $text det_edges]"
puts "det_edge_us = [bench::figure $text det_edge_us]"
