#!/usr/bin/env tclsh
# Strong-field frames

source [file join [file dirname [info script]] records_lib.tcl]
set root $records::root
set out [file join $root build records strong]

# Take the amplitudes in mV and the corners, all of them unless a smaller trial is asked for
set amplitudes {20 30 50 100}
set only {tt slow_cold fast_hot}
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option value]
    set numeric [lmap word $value {string is double -strict $word}]
    if {$option eq "--amplitudes" && [llength $value] > 0 && 0 ni $numeric} {
        set amplitudes $value
    } elseif {$option eq "--corners" && [llength $value] > 0} {
        set only $value
    } else {
        records::fail "usage: tclsh scripts/records_strong.tcl \[--amplitudes \"MV ...\"\] \[--corners \"CORNER ...\"\]"
    }
}
set trial [expr {$amplitudes ne {20 30 50 100} || $only ne {tt slow_cold fast_hot}}]

# List the corners as process, temperature, supply and passives
set corners {
    {tt tt 27 1.2 typ}
    {slow_cold ss 0 1.08 wcs}
    {fast_hot ff 70 1.32 bcs}
}
set chosen {}
foreach corner $corners {
    if {[lindex $corner 0] in $only} {
        lappend chosen $corner
    }
}
if {[llength $chosen] != [llength $only]} {
    records::fail "unknown corner in \"$only\", choose from tt, slow_cold and fast_hot"
}

proc job {label corner arguments} {
    lassign $corner where process temp vdd passives
    set folder [file join $::out $label]
    file delete -force $folder
    file mkdir $folder
    set header [records::header [file join $folder header.spice] $process $temp $vdd $passives 1]
    set netlist [records::netlist [file join $folder cells.spice]]
    set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
        SIGNOFF_CORNER $where SIGNOFF_PROCESS $process SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_SEED 1]
    return [list $label $folder $environment [list tclsh scripts/wake_bench.tcl {*}$arguments]]
}

# Search the trim at each corner with its first amplitude, since the search does not depend on the field
set first [lindex $amplitudes 0]
set jobs {}
foreach corner $chosen {
    lappend jobs [job [lindex $corner 0]_${first}mv $corner $first]
}
set results [records::run $jobs]
set codes [dict create]
foreach corner $chosen {
    set where [lindex $corner 0]
    set code [records::figure [lindex [dict get $results ${where}_${first}mv] 1] trim_code]
    if {![string is integer -strict $code]} {
        records::fail "the trim search at $where printed no code (see [file join $out ${where}_${first}mv])"
    }
    dict set codes $where $code
    records::say "$where trims to code $code"
}

# Send the stronger frames with each corner's code
set jobs {}
foreach corner $chosen {
    set where [lindex $corner 0]
    foreach amplitude [lrange $amplitudes 1 end] {
        lappend jobs [job ${where}_${amplitude}mv $corner [list $amplitude trim=[dict get $codes $where]]]
    }
}
set results [dict merge $results [records::run $jobs]]
set cpu_minutes [expr {[records::cpu_seconds $results] / 60.0}]

# Tabulate, naming an edge that never came and a frame that did not decode
set rows {}
set failures 0
set undecoded {}
foreach corner $chosen {
    set where [lindex $corner 0]
    foreach amplitude $amplitudes {
        lassign [dict get $results ${where}_${amplitude}mv] status text
        set values [records::figures $text {wakes latency_us det_rise_us det_fall_us}]
        lassign $values wakes latency rise fall
        if {$status ne "ok" || "missing" in $values} {
            set decoded "run failed"
            incr failures
        } elseif {$wakes == 1 && $latency <= 2000} {
            set decoded yes
        } else {
            set decoded no
        }
        if {$decoded ne "yes"} {
            lappend undecoded $where/$amplitude
        }
        set values [lmap value $values {
            expr {[string is double -strict $value] && $value >= 1e5 ? "none" : $value}
        }]
        lappend rows [list $where $amplitude [dict get $codes $where] {*}$values $decoded]
    }
}

# Find the strongest field below which every recorded frame decodes at every corner
set strongest ""
foreach amplitude [lsort -real $amplitudes] {
    if {[llength [lsearch -all -glob $undecoded */$amplitude]] > 0} {
        break
    }
    set strongest $amplitude
}
if {$strongest eq ""} {
    set summary "No recorded amplitude decodes at every corner."
} else {
    set summary "The strongest field that decodes at every corner is $strongest mV peak."
}
if {[llength $undecoded] > 0} {
    append summary " Not decoded: [join $undecoded {, }] (corner/mV)."
}

set table [file join $root doc records strong_field.md]
if {$trial} {
    set table [file join $out table.md]
}
records::table $table "Strong-field frames" \
    "The wake frame of code 0x35 is sent at [join $amplitudes {, }] mV peak across the tank at each corner, every analog cell simulated from its schematic. The sign-off rows simulate the squarer and rect\\_mirror from their extracted layouts, so these frames differ from them in those two cells. Each corner is trimmed at its process, 1.2 V and 27 C by the wake testbench's own nearest-code search, which runs once with the weakest frame, and the stronger frames take its code. A frame is decoded when `wake` rises exactly once, at most 2000 us after the end of the last bit. The `det` timing refers to the first burst of field (bits 5 and 4), and none means that the edge did not come before the run ends 2 ms after the frame. The runs took [format %.0f $cpu_minutes] CPU minutes." \
    "make records_strong" {corner amplitude_mv trim_code wakes latency_us det_rise_us det_fall_us decoded} $rows
records::write_text $table "[records::read_text $table]\n$summary\n"
records::say $summary
records::say [format "%.1f CPU minutes" $cpu_minutes]
if {$failures > 0} {
    records::fail "$failures of [llength $rows] runs failed"
}
