#!/usr/bin/env tclsh
# Wake frames on mismatch samples

source [file join [file dirname [info script]] records_lib.tcl]
set root $records::root
set out [file join $root build records frames]

# Take the number of samples, 30 unless a smaller trial is asked for
set samples 30
if {[llength $argv] == 2 && [lindex $argv 0] eq "--samples" && [string is integer -strict [lindex $argv 1]]} {
    set samples [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    records::fail "usage: tclsh scripts/records_frames.tcl \[--samples N\]"
}

# Trim once at the typical process, 1.2 V and 27 C, without mismatch, as production would for the corner
set folder [file join $out nominal]
file delete -force $folder
file mkdir $folder
set header [records::header [file join $folder header.spice] tt 27 1.2 typ 1]
set netlist [records::netlist [file join $folder cells.spice]]
set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
    SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_SEED 1]
set nominal [records::run [list [list nominal $folder $environment [list tclsh scripts/wake_bench.tcl 10]]]]
lassign [dict get $nominal nominal] status text
set typical_code [records::figure $text trim_code]
if {$status ne "ok" || ![string is integer -strict $typical_code]} {
    records::fail "the trim search at the typical process failed (see $folder)"
}
records::say "typical process trims to code $typical_code"

# Send both frames on each seed at tt, 1.2 V and 27 C, with the typical process's code
set jobs {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    foreach amplitude {10 3} {
        set label seed${seed}_${amplitude}mv
        set folder [file join $out $label]
        file delete -force $folder
        file mkdir $folder
        set header [records::header [file join $folder header.spice] tt 27 1.2 typ $seed 1]
        set netlist [records::netlist [file join $folder cells.spice]]
        set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
            SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_SEED $seed]
        lappend jobs [list $label $folder $environment [list tclsh scripts/wake_bench.tcl $amplitude trim=$typical_code]]
    }
}
set results [records::run $jobs]

# Every 10 mV sample must wake and no 3 mV sample may
set rows {}
set misses {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    lassign [dict get $results seed${seed}_10mv] status10 text10
    lassign [dict get $results seed${seed}_3mv] status3 text3
    set code [records::figure $text10 trim_code]
    set latency [records::figure $text10 latency_us]
    set wakes10 [records::figure $text10 wakes]
    set wakes3 [records::figure $text3 wakes]
    set verdict met
    if {$status10 ne "ok" || $status3 ne "ok" || $latency eq "" || $wakes3 eq ""} {
        set verdict failed
    } elseif {$latency > 2000 || $wakes10 < 1} {
        set verdict "missed, no wake at 10 mV"
    } elseif {$wakes3 > 0} {
        set verdict "missed, woke at 3 mV"
    }
    if {$verdict ne "met"} {
        lappend misses "seed $seed ($verdict)"
    }
    foreach name {code latency wakes10 wakes3} {
        if {[set $name] eq ""} {
            set $name missing
        }
    }
    lappend rows [list $seed $code $latency $wakes10 $wakes3 $verdict]
}
set table [file join $root doc records frames_mismatch.md]
if {$samples != 30} {
    set table [file join $out table.md]
}
set summary [expr {[llength $misses] == 0 ? "No sample missed." : "Missed: [join $misses {, }]."}]
records::table $table "Wake frames on mismatch samples" \
    "The 10 mV and 3 mV frames of code 0x35 are sent to $samples fixed-seed mismatch samples (MOS, resistor and capacitor mismatch) at tt, 1.2 V and 27 C. Every sample takes code $typical_code, which the nearest-code search chose at the typical process without mismatch, because the trim is set once for each process corner and each die's own gain error reaches the threshold untrimmed. Every 10 mV sample must wake within 2000 us of the last bit, and no 3 mV sample may wake. $summary" \
    "make frames_mismatch" {seed trim_code latency_10mv_us wakes_10mv wakes_3mv status} $rows
records::say "[llength $misses] of $samples samples missed"
if {[llength $misses] > 0} {
    exit 1
}
