#!/usr/bin/env tclsh
# Squarer law error

namespace eval law {
    variable span_low 5e-9
    variable span_high 40e-9
    variable span_tolerance 1e-3
    variable min_points 8
}

# Parse one decimal number, or fail. Errors are raised with ::error throughout, because
# law::error hides the builtin inside this namespace.
proc law::number {text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
        || [scan $text %g value] != 1 || !($value > -Inf && $value < Inf)} {
        ::error "not a number: \"$text\""
    }
    return $value
}

# Read an ngspice wrdata file written as "wrdata FILE iin iout", each point led by its sweep value if asked
proc law::read_wrdata {path {with_sweep 0}} {
    if {![file isfile $path] || ![file readable $path]} {
        ::error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set points {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            ::error "$path:$line_number: expected 4 numbers (x iin x iout), got \"$line\""
        }
        if {[catch {lmap field $fields {law::number $field}} values]} {
            ::error "$path:$line_number: $values"
        }
        lassign $values scale_iin iin scale_iout iout

        # Check that both vectors share one sweep point, since a mix of plots misaligns the rows
        if {abs($scale_iin - $scale_iout) > 1e-9 * max(abs($scale_iin), abs($scale_iout))} {
            ::error "$path:$line_number: sweep values $scale_iin and $scale_iout differ"
        }
        if {$with_sweep} {
            lappend points [list $scale_iin $iin $iout]
        } else {
            lappend points [list $iin $iout]
        }
    }
    return $points
}

# Measure the worst deviation from Iout = Iin^2/Iref after minimax gain normalization
proc law::error {points iref} {
    variable span_low
    variable span_high
    variable span_tolerance
    variable min_points

    if {[catch {law::number $iref} iref_value] || $iref_value <= 0} {
        ::error "Iref must be a positive number, got \"$iref\""
    }
    if {[llength $points] < $min_points} {
        ::error "[llength $points] points, at least $min_points needed"
    }

    # Form the gain ratio of each point
    set ratios {}
    foreach point $points {
        if {[llength $point] != 2} {
            ::error "a point must hold Iin and Iout, got \"$point\""
        }
        lassign [lmap value $point {law::number $value}] iin iout
        if {$iin <= 0 || $iout <= 0} {
            ::error "Iin and Iout must be positive, got Iin $iin and Iout $iout"
        }
        lappend ratios [list $iin [expr {$iout * $iref_value / ($iin * $iin)}]]
    }

    # Check the sweep span
    set by_iin [lsort -real -index 0 $ratios]
    set iin_low [lindex $by_iin 0 0]
    set iin_high [lindex $by_iin end 0]
    if {$iin_low > $span_low * (1 + $span_tolerance) || $iin_high < $span_high * (1 - $span_tolerance)} {
        ::error [format "sweep covers Iin %.4g to %.4g nA, not %g to %g nA" \
                   [expr {$iin_low * 1e9}] [expr {$iin_high * 1e9}] \
                   [expr {$span_low * 1e9}] [expr {$span_high * 1e9}]]
    }

    # Find the extremes, taking the lower Iin among equal ratios (lsort is stable)
    set lowest [lindex [lsort -real -index 1 $by_iin] 0]
    set highest [lindex [lsort -real -decreasing -index 1 $by_iin] 0]
    set ratio_low [lindex $lowest 1]
    set ratio_high [lindex $highest 1]

    set gain [expr {($ratio_high + $ratio_low) / 2.0}]
    set error_fraction [expr {($ratio_high - $ratio_low) / ($ratio_high + $ratio_low)}]

    # Pick the worst point. The minimax gain puts both extremes exactly the same distance from
    # the gain, so the one farther from the exact law (ratio 1) is reported, then the lower Iin.
    set distance_low [expr {abs($ratio_low - 1.0)}]
    set distance_high [expr {abs($ratio_high - 1.0)}]
    if {$distance_high > $distance_low
        || ($distance_high == $distance_low && [lindex $highest 0] < [lindex $lowest 0])} {
        set worst $highest
    } else {
        set worst $lowest
    }

    return [dict create error_pct [expr {100.0 * $error_fraction}] gain $gain \
                worst_iin [lindex $worst 0] points [llength $points] \
                iin_low $iin_low iin_high $iin_high iref $iref_value]
}

# Give each point's deviation from the normalized law in percent of it, as law::error weighs the worst
proc law::point_errors {points iref} {
    set gain [dict get [law::error $points $iref] gain]
    return [lmap point $points {
        lassign $point iin iout
        expr {100.0 * ($iout * $iref / ($iin * $iin) / $gain - 1.0)}
    }]
}

# Run from the command line
proc law::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh law_error.tcl FILE IREF"
        return 2
    }
    lassign $arguments path iref
    if {[catch {
        set points [law::read_wrdata $path]
        puts "law_error: [llength $points] points from $path"
        set result [law::error $points $iref]
    } message]} {
        puts stderr "law_error: $message"
        return 1
    }
    puts [format "law_error: Iin %.4g to %.4g nA, Iref %g nA" [expr {[dict get $result iin_low] * 1e9}] \
              [expr {[dict get $result iin_high] * 1e9}] [expr {[dict get $result iref] * 1e9}]]
    puts [format "gain = %.9g" [dict get $result gain]]
    puts [format "worst_iin_na = %.6g" [expr {[dict get $result worst_iin] * 1e9}]]
    puts [format "error_pct = %.6g" [dict get $result error_pct]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [law::main $argv]
}
