#!/usr/bin/env tclsh
# Law error against Iin on the drawn core

source [file join [file dirname [info script]] records_lib.tcl]
source [file join [file dirname [info script]] law_error.tcl]
set root $records::root
set out [file join $root build records law_error]
file delete -force $out

set corners {tt slow_cold fast_hot}
set iref 10e-9

# Sweep the extracted core at each corner through signoff
set jobs {}
foreach corner $corners {
    set folder [file join $out $corner]
    lappend jobs [list $corner $folder {} [list signoff sim signoff/rubberwake_core.toml squarer_law \
        --corner $corner --out [file join $folder sim] -j 1]]
}
set results [records::run $jobs]

# Read each corner's sweep and give every point's error after the minimax gain
set columns {}
set sweep ""
foreach corner $corners {
    lassign [dict get $results $corner] status text
    set run [file join $out $corner sim spec squarer_law $corner]
    if {$status ne "ok"} {
        records::fail "signoff sim of squarer_law at $corner failed (see [file join $out $corner run.log])"
    }
    if {![regexp {Extracted netlists} $text]} {
        records::fail "signoff sim at $corner did not say that it simulated the extracted netlists"
    }
    if {[catch {
        set points [law::read_wrdata [file join $run law.txt] 1]
        set errors [law::point_errors [lmap point $points {lrange $point 1 2}] $iref]
        set result [law::error [lmap point $points {lrange $point 1 2}] $iref]
    } message]} {
        records::fail "$corner: $message"
    }

    # Check the worst point against the figure that signoff printed for the row
    set printed [records::figure [records::read_text [file join $run post.log]] error_pct]
    set largest [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
    if {$printed eq "" || abs($largest - $printed) > 1e-4 * max(1.0, $printed)} {
        records::fail "$corner: largest point error $largest differs from the row's error_pct \"$printed\""
    }
    records::say [format "%s: %d points, worst %.3f%%" $corner [llength $points] $largest]

    set drive [lmap point $points {lindex $point 0}]
    if {$sweep eq ""} {
        set sweep $drive
    } elseif {$drive ne $sweep} {
        records::fail "$corner swept other currents than [lindex $corners 0]"
    }
    lappend columns $errors
}

set rows {}
foreach iin $sweep tt [lindex $columns 0] slow_cold [lindex $columns 1] fast_hot [lindex $columns 2] {
    lappend rows [list [format %.1f [expr {$iin * 1e9}]] {*}[lmap value [list $tt $slow_cold $fast_hot] {format %.3f $value}]]
}
records::table [file join $root doc records law_error.md] "Squarer law error against Iin" \
    "The extracted squarer and rect\\_mirror are swept at each corner by the core configuration's own row (`signoff sim signoff/rubberwake_core.toml squarer_law --corner CORNER`, `benches/core_law.sp`), with Iref at 10 nA. Each point's error is its deviation from Iout = Iin²/Iref after the minimax gain normalisation of `scripts/law_error.tcl`, in percent of the normalised law, and the largest one at each corner is the row's error_pct. The error is taken with the current that reaches the squarer, while iin\\_na is the current driven into the mirror's input. The sweep runs a little past 5 to 40 nA, and every point counts in the row, whose limit in the specification is 5%." \
    "make law_error" {iin_na tt_pct slow_cold_pct fast_hot_pct} $rows \
    "the squarer and rect\\_mirror extracted by signoff from `make layout`"
