#!/usr/bin/env tclsh
# Crossing runs

source [file join [file dirname [info script]] records_lib.tcl]
set root $records::root
set out [file join $root build records crossings]

# Take optional label patterns, so a few cases can be tried
set only *
if {[llength $argv] >= 2 && [lindex $argv 0] eq "--only"} {
    set only [lrange $argv 1 end]
} elseif {[llength $argv] != 0} {
    records::fail "usage: tclsh scripts/records_crossings.tcl \[--only LABEL_PATTERN ...\]"
}
proc chosen {label} {
    foreach pattern $::only {
        if {[string match $pattern $label]} {
            return 1
        }
    }
    return 0
}

# Read each row's figure and limits from the locked limits file
set limits [dict create]
set block ""
foreach line [split [records::read_text [file join $root signoff rubberwake.limits.toml]] \n] {
    if {[regexp {^\s*\[\[spec\]\]} $line]} {
        set block ""
    } elseif {[regexp {^\s*figure\s*=\s*"([^"]+)"} $line -> figure]} {
        set block $figure
    } elseif {$block ne "" && [regexp {^\s*(max|min)\s*=\s*([-0-9.eE+]+)} $line -> side value]} {
        dict set limits $block $side $value
    }
}
proc limit_of {figure} {
    if {![dict exists $::limits $figure]} {
        records::fail "no row in the limits file has the figure $figure"
    }
    return [dict get $::limits $figure]
}

# Name the crossings as process, temperature, supply and passives, each opposite in some way to the corners
set crossings {
    {ss_cold_high ss 0 1.32 bcs}
    {ff_hot_low ff 70 1.08 wcs}
    {ss_cold_bcs ss 0 1.08 bcs}
    {ff_hot_wcs ff 70 1.32 wcs}
}
set corners {
    {tt tt 27 1.2 typ}
    {slow_cold ss 0 1.08 wcs}
    {fast_hot ff 70 1.32 bcs}
}

# List each block's shortest bench with the figure that judges it
set analog_cells {bias_gen gm_pair rectifier squarer lp_filter comparator}
set benches [list \
    [list startup deck benches/startup.sp {} startup.settle_us [limit_of startup.settle_us]] \
    [list squarer_law deck benches/squarer_law.sp {tclsh scripts/law_error.tcl @DIR@/law.txt 10e-9} \
        squarer_law.error_pct [limit_of squarer_law.error_pct]] \
    [list rectifier_dr4 deck benches/rectifier_dr4.sp {} rectifier_dr4.rect_idle_na {max 1}] \
    [list psr_idle deck benches/psr_idle.sp {} psr_idle.toggles [limit_of psr_idle.toggles]] \
    [list stability command {tclsh scripts/stability.tcl} {} stability.phase_margin_deg \
        [limit_of stability.phase_margin_deg]]]

# The PMIC's bias current at the accuracy limits for the datasheet, 50 nA within 10%
set currents {45n 55n}

proc environment {folder name process temp vdd} {
    return [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_CORNER $name \
        SIGNOFF_PROCESS $process SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_SEED 1]
}

set jobs {}
set cases {}
foreach crossing $crossings {
    lassign $crossing where process temp vdd passives
    foreach bench $benches {
        lassign $bench name kind path post figure limit
        set label $name@$where
        if {![chosen $label]} {
            continue
        }
        set folder [file join $out $label]
        file delete -force $folder
        file mkdir $folder
        set header [records::header [file join $folder header.spice] $process $temp $vdd $passives 1]
        set netlist [records::netlist [file join $folder cells.spice]]
        if {$kind eq "deck"} {
            records::corner_deck [file join $root $path] $folder $header $netlist
            set script "cd [records::quote $folder] && ngspice -b run.sp"
            if {$post ne ""} {
                append script " && cd [records::quote $root] && [string map [list @DIR@ $folder] $post]"
            }
            set command [list sh -c $script]
        } else {
            set command $path
        }
        lappend jobs [list $label $folder [environment $folder $where $process $temp $vdd] $command]
        lappend cases [list $label $name $where $figure $limit]
    }
}
foreach corner $corners {
    lassign $corner where process temp vdd passives
    foreach amplitude {10 3} {
        foreach current $currents {
            set label wake_${amplitude}mv_ibias_$current@$where
            if {![chosen $label]} {
                continue
            }
            set folder [file join $out $label]
            file delete -force $folder
            file mkdir $folder
            records::header [file join $folder header.spice] $process $temp $vdd $passives 1
            records::netlist [file join $folder cells.spice]
            set command [list tclsh scripts/wake_bench.tcl $amplitude ibias_current=$current]
            lappend jobs [list $label $folder [environment $folder $where $process $temp $vdd] $command]
            if {$amplitude == 10} {
                lappend cases [list $label "wake frame 10 mV, ibias $current" $where wake_10mv.latency_us [limit_of wake_10mv.latency_us]]
            } else {
                lappend cases [list $label "wake frame 3 mV, ibias $current" $where wake_3mv.wakes [limit_of wake_3mv.wakes]]
            }
        }
    }
}
if {[llength $jobs] == 0} {
    records::fail "no case matches $only"
}
set results [records::run $jobs]

# Judge each figure against its limit, and fail a run that printed none
set rows {}
set failures 0
foreach case $cases {
    lassign $case label name where figure limit
    lassign [dict get $results $label] status text
    set value [records::figure $text [lindex [split $figure .] 1]]
    if {$value eq ""} {
        set value missing
        set status failed
    }
    set verdict $status
    if {$status eq "ok"} {
        set verdict met
        if {[dict exists $limit max] && $value > [dict get $limit max]} {
            set verdict missed
        }
        if {[dict exists $limit min] && $value < [dict get $limit min]} {
            set verdict missed
        }
    }
    if {$verdict ne "met"} {
        incr failures
    }
    set bound [join [lmap {side number} $limit {format "%s %s" $side $number}] ", "]
    lappend rows [list $name $where $figure $value $bound $verdict]
}
set table [file join $root doc records crossings.md]
if {$only ne "*"} {
    set table [file join $out table.md]
}
records::table $table "Crossing runs" \
    "Each block's shortest testbench runs once at the crossings of the supply and temperature ranges with the passives at the opposite extreme, and the 10 mV and 3 mV wake frames run at every corner with the PMIC's bias current at 45 nA and 55 nA, the accuracy limits for the datasheet. The trim search of a frame runs at the nominal 50 nA. A run that stopped or printed no figure is listed as failed. The crossings are ss\\_cold\\_high (ss, 0 C, 1.32 V, bcs), ff\\_hot\\_low (ff, 70 C, 1.08 V, wcs), ss\\_cold\\_bcs (ss, 0 C, 1.08 V, bcs) and ff\\_hot\\_wcs (ff, 70 C, 1.32 V, wcs). The rectifier's zero-input output must stay below 1 nA, which no locked row states." \
    "make crossings" {bench where figure value limit status} $rows
records::say "$failures of [llength $cases] cases not met"
