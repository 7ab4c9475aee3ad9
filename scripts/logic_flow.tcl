#!/usr/bin/env tclsh
# Correlator through the stock flow

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable supply_v 1.2
    variable corners {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
    variable power_lib sg13g2_stdcell_typ_1p20V_25C.lib
}

proc flow::say {message} {
    puts "logic_flow: $message"
    flush stdout
}

# Parse one decimal number, or fail
proc flow::number {what text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
        || [scan $text %g value] != 1} {
        error "$what is not a number: \"$text\""
    }
    return $value
}

proc flow::read_report {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Take the value of the one line that starts with a label, failing on none or several
proc flow::single {text label path} {
    set values [regexp -all -line -inline "^$label (\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "[expr {[llength $values] / 2}] \"$label\" lines in $path, exactly 1 needed"
    }
    return [flow::number "$label in $path" [lindex $values 1]]
}

# Pick the worst setup and hold slack over the corner reports, given as corner and path pairs
proc flow::worst_slack {reports} {
    if {[llength $reports] < 4 || [llength $reports] % 2} {
        error "need at least two corners as corner and path pairs, got \"$reports\""
    }
    set result [dict create]
    foreach {corner path} $reports {
        set text [flow::read_report $path]
        foreach {check label} {setup {worst slack max} hold {worst slack min}} {
            set slack [flow::single $text $label $path]
            if {![dict exists $result $check] || $slack < [dict get $result $check]} {
                dict set result $check $slack
                dict set result ${check}_corner $corner
            }
        }
    }
    return $result
}

# Count what detailed routing left: the router's last count and the last antenna check
proc flow::route_violations {path} {
    set text [flow::read_report $path]
    set routed [regexp -all -line -inline {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.?\s*$} $text]
    if {[llength $routed] == 0} {
        error "no DRT-0199 violation count in $path"
    }
    set antenna [regexp -all -line -inline {\[INFO ANT-0002\] Found (\S+) net violations\.\s*$} $text]
    if {[llength $antenna] == 0} {
        error "no ANT-0002 antenna count in $path"
    }
    set drc [flow::number "router violations in $path" [string trimright [lindex $routed end] .]]
    set nets [flow::number "antenna violations in $path" [lindex $antenna end]]
    if {$drc != int($drc) || $drc < 0 || $nets != int($nets) || $nets < 0} {
        error "violation counts $drc and $nets in $path are not counts"
    }
    return [expr {int($drc) + int($nets)}]
}

# Read the total power in watts from OpenSTA's report_power table
proc flow::total_power {path} {
    set text [flow::read_report $path]
    set rows [regexp -all -line -inline {^Total\s+(.*)$} $text]
    if {[llength $rows] != 2} {
        error "[expr {[llength $rows] / 2}] Total rows in $path, exactly 1 needed"
    }
    set fields [regexp -all -inline {\S+} [lindex $rows 1]]
    if {[llength $fields] != 5 || [lindex $fields 4] ne "100.0%"} {
        error "Total row in $path is not internal, switching, leakage, total and 100.0%"
    }
    set parts 0.0
    foreach field [lrange $fields 0 2] {
        set parts [expr {$parts + [flow::number "power in $path" $field]}]
    }
    set total [flow::number "total power in $path" [lindex $fields 3]]
    if {!($total > 0) || abs($parts - $total) > 1e-3 * $total} {
        error "total power $total in $path is not the sum $parts of its parts"
    }
    return $total
}

# Run a command with its output into a log, failing on a non-zero exit
proc flow::run {log command} {
    set status [catch {exec {*}$command >& $log} message]
    if {$status} {
        error "[lindex $command 0] failed: $message (see $log)"
    }
}

proc flow::main {} {
    variable root
    variable supply_v
    variable corners
    variable power_lib
    set started [clock seconds]

    # Find the flow and its tools
    if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold the stock flow's Makefile"
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found on PATH"
        }
    }
    set config [file join $root flow correlator config.mk]
    set sdc [file join $root flow correlator constraint.sdc]
    set sta_script [file join $root flow correlator corner_sta.tcl]
    set lib_dir [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
    foreach path [list $config $sdc $sta_script [file join $root rtl correlator.sv]] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }

    # Start from an empty work folder, so that no stale result is read
    set work [file join $root build flow]
    file delete -force $work
    file mkdir [file join $work sta]
    set results [file join $work results ihp-sg13g2 correlator base]
    set logs [file join $work logs ihp-sg13g2 correlator base]

    flow::say "running the stock flow on 2 cores, log in [file join $work flow.log]"
    flow::run [file join $work flow.log] [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 TMPDIR=/tmp]
    flow::say "flow done after [expr {[clock seconds] - $started}] s"

    # Time the routed design with one corner's Liberty at a time
    set odb [file join $results 6_final.odb]
    set spef [file join $results 6_final.spef]
    set reports {}
    foreach {corner lib} [list {*}$corners typ $power_lib] {
        set report [file join $work sta $corner.rpt]
        flow::say "timing at $corner ($lib)"
        set ::env(FINAL_ODB) $odb
        set ::env(FINAL_SPEF) $spef
        set ::env(CORNER_LIB) [file join $lib_dir $lib]
        set ::env(SDC_PATH) $sdc
        flow::run $report [list openroad -no_init -no_splash -exit $sta_script]
        if {$corner ne "typ"} {
            lappend reports $corner $report
        }
    }

    # Gather the figures before printing any; the power is the typical Liberty's, at 1.2 V and 25 C
    set violations [flow::route_violations [file join $logs 5_2_route.log]]
    set slack [flow::worst_slack $reports]
    set power_w [flow::total_power [file join $work sta typ.rpt]]

    flow::say "worst setup at [dict get $slack setup_corner], worst hold at [dict get $slack hold_corner]"
    flow::say "run time [expr {[clock seconds] - $started}] s"
    puts "route_violations = $violations"
    puts [format "setup_slack_ns = %.3f" [dict get $slack setup]]
    puts [format "hold_slack_ns = %.3f" [dict get $slack hold]]
    puts [format "logic_power_uw = %.4f" [expr {$power_w * 1e6}]]
    puts [format "logic_current_ua = %.4f" [expr {$power_w / $supply_v * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "logic_flow: $message"
        exit 1
    }
}
