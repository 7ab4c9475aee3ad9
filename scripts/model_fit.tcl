#!/usr/bin/env tclsh
# Model parameter fit

namespace eval fit {
    variable pi 3.14159265358979
    variable iterations 200
}

# Parse one finite number, or fail
proc fit::number {name text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
        || [scan $text %g value] != 1 || !($value > -Inf && $value < Inf)} {
        error "$name must be a number, got \"$text\""
    }
    return $value
}

proc fit::positive {name text} {
    set value [fit::number $name $text]
    if {!($value > 0)} {
        error "$name must be positive, got $text"
    }
    return $value
}

# Mean square of k max(|sin| - x, 0) against that of |sin|, for k = 1
proc fit::dead_band_ratio {x} {
    variable pi
    if {$x >= 1} {
        return 0.0
    }
    set start [expr {asin($x)}]
    set integral [expr {$pi / 4 - $start / 2 + sin(2 * $start) / 4
                        - 2 * $x * cos($start) + $x * $x * ($pi / 2 - $start)}]
    return [expr {4 * $integral / $pi}]
}

# Rectifier: gain k and dead band d from the delivered mean square at two peaks
proc fit::rectifier {peak_low ratio_low peak_high ratio_high} {
    variable iterations
    set p1 [fit::positive "low peak" $peak_low]
    set r1 [fit::positive "low mean-square ratio" $ratio_low]
    set p2 [fit::positive "high peak" $peak_high]
    set r2 [fit::positive "high mean-square ratio" $ratio_high]
    if {$p2 <= $p1} {
        error "the high peak $p2 A is not above the low one $p1 A"
    }

    # A low point at or above the high one shows no dead band
    if {$r1 >= $r2} {
        return [list [expr {pow($r1 * $r2, 0.25)}] 0.0]
    }

    # Bisect d: the ratio of the two mean squares falls as the dead band widens
    set target [expr {$r1 / $r2}]
    set low 0.0
    set high $p1
    for {set step 0} {$step < $iterations} {incr step} {
        set dead [expr {($low + $high) / 2}]
        if {[fit::dead_band_ratio [expr {$dead / $p1}]] / [fit::dead_band_ratio [expr {$dead / $p2}]] > $target} {
            set low $dead
        } else {
            set high $dead
        }
    }
    set dead [expr {($low + $high) / 2}]
    return [list [expr {sqrt($r2 / [fit::dead_band_ratio [expr {$dead / $p2}]])}] $dead]
}

# Relative slope of a figure between two points of supply or temperature
proc fit::slope {low_value high_value low_point high_point nominal} {
    set a [fit::number "low value" $low_value]
    set b [fit::number "high value" $high_value]
    set x1 [fit::number "low point" $low_point]
    set x2 [fit::number "high point" $high_point]
    set reference [fit::number "nominal value" $nominal]
    if {$x2 <= $x1} {
        error "the points $x1 and $x2 do not rise"
    }
    if {$reference == 0} {
        error "the nominal value is zero"
    }
    return [expr {($b - $a) / ($x2 - $x1) / $reference}]
}

# Error of a model figure against the transistors' in percent of the latter
proc fit::error_pct {model transistors} {
    set reference [fit::positive "transistor figure" $transistors]
    set value [fit::number "model figure" $model]
    return [expr {abs($value - $reference) / $reference * 100}]
}

# Worst of a list of figures, by the larger or the smaller
proc fit::worst {values {direction max}} {
    if {[llength $values] == 0} {
        error "no figures to choose the worst of"
    }
    set numbers [lmap value $values {fit::number figure $value}]
    switch -- $direction {
        max { return [tcl::mathfunc::max {*}$numbers] }
        min { return [tcl::mathfunc::min {*}$numbers] }
        default { error "direction must be max or min, got $direction" }
    }
}
