# Noise spectrum arithmetic

source [file join [file dirname [info script]] bench_lib.tcl]
source [file join [file dirname [info script]] law_error.tcl]

namespace eval noise {}

# Read a spectrum written as "wrdata FILE onoise_spectrum": rising frequencies and positive densities
proc noise::read_spectrum {path} {
    set text [bench::read_text $path]
    set points {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path:$line_number: expected frequency and density, got \"[string trim $line]\""
        }
        if {[catch {lmap field $fields {law::number $field}} values]} {
            error "$path:$line_number: $values"
        }
        lassign $values frequency density
        if {!($density > 0)} {
            error "$path:$line_number: density $density is not positive"
        }
        if {[llength $points] > 0 && !($frequency > [lindex $points end 0])} {
            error "$path:$line_number: frequency $frequency does not rise"
        }
        lappend points [list $frequency $density]
    }
    if {[llength $points] < 2} {
        error "$path: [llength $points] points, at least 2 needed"
    }
    return $points
}

# Find the power density at one frequency, interpolating linearly in power
proc noise::power_at {points frequency} {
    if {$frequency < [lindex $points 0 0] || $frequency > [lindex $points end 0]} {
        error "$frequency Hz lies outside the sweep from [lindex $points 0 0] to [lindex $points end 0] Hz"
    }
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower f0 d0
        lassign $upper f1 d1
        if {$frequency <= $f1} {
            set weight [expr {($frequency - $f0) / ($f1 - $f0)}]
            return [expr {$d0 * $d0 + $weight * ($d1 * $d1 - $d0 * $d0)}]
        }
    }
}

proc noise::density_at {points frequency} {
    return [expr {sqrt([noise::power_at $points $frequency])}]
}

# Integrate the power density from low to high by the trapezoid rule, and give the rms
proc noise::rms {points low high} {
    if {!($high > $low)} {
        error "the band from $low to $high Hz is empty"
    }
    set power_low [noise::power_at $points $low]
    set power_high [noise::power_at $points $high]
    set edges [list [list $low $power_low]]
    foreach point $points {
        lassign $point frequency density
        if {$frequency > $low && $frequency < $high} {
            lappend edges [list $frequency [expr {$density * $density}]]
        }
    }
    lappend edges [list $high $power_high]
    set total 0.0
    foreach lower [lrange $edges 0 end-1] upper [lrange $edges 1 end] {
        lassign $lower f0 p0
        lassign $upper f1 p1
        set total [expr {$total + 0.5 * ($p0 + $p1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($total)}]
}

# Refer an output figure to the tank, given the gains from the EMF to the output and to the tank
proc noise::to_tank {value gain_output gain_tank} {
    foreach {name gain} [list "output gain" $gain_output "tank gain" $gain_tank] {
        if {[catch {law::number $gain} number] || !($number > 0)} {
            error "the $name must be a positive number, got \"$gain\""
        }
    }
    return [expr {$value * $gain_tank / $gain_output}]
}
