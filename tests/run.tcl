#!/usr/bin/env tclsh
# Measurement script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set law_script [file join $root scripts law_error.tcl]
set trim_script [file join $root scripts trim_search.tcl]
source $law_script
source $trim_script

set tclsh [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rubberwake_tests_[pid]]
file mkdir $scratch

# Squarer law row of the specification, in percent of reading
set limit_pct 5.0
set iref 10e-9

# Cases that fail and stay in as listed misses
set known_misses {}

set passed 0
set failed 0
set missed {}

# Run one case, which raises an error to fail
proc check {name body} {
    global passed failed missed known_misses
    if {[catch {uplevel #0 $body} message]} {
        if {$name in $known_misses} {
            puts "MISS $name: $message (known)"
            lappend missed $name
        } else {
            puts "FAIL $name: $message"
            incr failed
        }
    } else {
        if {$name in $known_misses} {
            puts "PASS $name (listed as a known miss, take it off the list)"
        } else {
            puts "PASS $name"
        }
        incr passed
    }
}

proc near {what actual expected tolerance} {
    if {!(abs($actual - $expected) <= $tolerance)} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc same {what actual expected} {
    if {$actual != $expected} {
        error "$what is $actual, expected $expected"
    }
}

proc raises {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: $script"
    }
    if {![string match $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
}

# Run a script in its own tclsh, returning its exit code, output lines and message
proc run_script {script args} {
    global tclsh scratch
    set stderr_path [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec $tclsh $script {*}$args 2> $stderr_path} output options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "cannot run $script: $output"
        }
        set code [lindex $error_code 2]
    }
    set channel [open $stderr_path r]
    set message [string trim [read $channel]]
    close $channel
    return [dict create code $code lines [split $output \n] message $message]
}

# Read "name = value" from the last line that names it
proc figure {result name} {
    set value ""
    foreach line [dict get $result lines] {
        regexp "^$name = (\\S+)\$" $line -> value
    }
    if {$value eq ""} {
        error "no $name line in output"
    }
    return $value
}

# Expect a refusal: non-zero exit, a message, and no figure
proc refused {result figure_name} {
    if {[dict get $result code] == 0} {
        error "exit code 0"
    }
    if {[dict get $result message] eq ""} {
        error "no message on stderr"
    }
    foreach line [dict get $result lines] {
        if {[string match "$figure_name =*" $line]} {
            error "printed \"$line\""
        }
    }
}

proc law_file {name} {
    global cases iref
    return [law::error [law::read_wrdata [file join $cases $name]] $iref]
}

proc exact_points {low_na high_na count} {
    global iref
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set iin [expr {($low_na + ($high_na - $low_na) * $index / ($count - 1.0)) * 1e-9}]
        lappend points [list $iin [expr {$iin * $iin / $iref}]]
    }
    return $points
}

# Check the committed cases against their generator
check "cases match make_cases.tcl" {
    set fresh [file join $scratch cases]
    set result [run_script [file join $cases make_cases.tcl] $fresh]
    same "generator exit code" [dict get $result code] 0
    set written [lsort [glob -tails -directory $fresh *.dat]]
    same "generated files" $written [lsort [glob -tails -directory $cases law_*.dat]]
    foreach name $written {
        set channel [open [file join $fresh $name]]
        set expected [read $channel]
        close $channel
        set channel [open [file join $cases $name]]
        set actual [read $channel]
        close $channel
        if {$actual ne $expected} {
            error "$name differs from its generator"
        }
    }
}

# Check known laws through the procs
check "law: exact square law gives 0% and passes" {
    set result [law_file law_exact.dat]
    near error_pct [dict get $result error_pct] 0.0 1e-9
    near gain [dict get $result gain] 1.0 1e-12
    same points [dict get $result points] 36
    same "passes the limit" [expr {[dict get $result error_pct] <= $limit_pct}] 1
}

check "law: swapped Iin and Iref fails by far" {
    set result [law_file law_swapped.dat]
    near error_pct [dict get $result error_pct] [expr {100.0 * 511 / 513}] 1e-9
    if {[dict get $result error_pct] < 10 * $limit_pct} {
        error "error_pct [dict get $result error_pct] is not far above $limit_pct"
    }
}

check "law: gain of 2 gives 0% and gain 2" {
    set result [law_file law_gain2.dat]
    near error_pct [dict get $result error_pct] 0.0 1e-9
    near gain [dict get $result gain] 2.0 1e-12
}

foreach {percent verdict} {4 passes 6 fails} {
    check "law: bent law at $percent% $verdict, worst at 40 nA" [string map [list PERCENT $percent] {
        set bend [expr {-2.0 * PERCENT / 100.0 / (1.0 + PERCENT / 100.0)}]
        set ratio_high 1.0
        set ratio_low [expr {1.0 + $bend}]
        set closed_form [expr {100.0 * ($ratio_high - $ratio_low) / ($ratio_high + $ratio_low)}]
        set result [law_file law_bendPERCENT.dat]
        near error_pct [dict get $result error_pct] $closed_form 1e-9
        near error_pct [dict get $result error_pct] PERCENT 1e-9
        near gain [dict get $result gain] [expr {($ratio_high + $ratio_low) / 2}] 1e-12
        near worst_iin [dict get $result worst_iin] 40e-9 1e-15
        same "passes the limit" [expr {[dict get $result error_pct] <= $limit_pct}] [expr {PERCENT <= $limit_pct}]
    }]
}

# The extreme farther from the exact law is the worst, whichever end and side it is on
foreach {name worst_na gain} {p3_m5 40 0.99 m5_p3 5 0.99 p5_m3 5 1.01 m3_p5 40 1.01} {
    foreach order {up down} {
        check "law: unequal ends ($name, $order) put the worst at $worst_na nA" [string map [list NAME $name ORDER $order WORST $worst_na GAIN $gain] {
            set result [law_file law_ends_NAME_ORDER.dat]
            near error_pct [dict get $result error_pct] [expr {100.0 * 0.08 / (2 * GAIN)}] 1e-9
            near gain [dict get $result gain] GAIN 1e-12
            near worst_iin [dict get $result worst_iin] WORST.0e-9 1e-15
        }]
    }
}

check "law: equal ratios give the lowest Iin in both orders" {
    set points {}
    foreach point [exact_points 5 40 8] {
        set iin [lindex $point 0]
        lappend points [list $iin [expr {$iin * $iin}]]
    }
    foreach order [list $points [lreverse $points]] {
        set result [law::error $order 1.0]
        same error_pct [dict get $result error_pct] 0.0
        near worst_iin [dict get $result worst_iin] 5e-9 1e-15
    }
}

# Use Iin in steps of 2^-30 A and Iref of 1 A, so that every ratio is exact in binary
check "law: ends equally far from the exact law give the lower Iin in both orders" {
    foreach {factor_low factor_high} {1.5 0.5 0.5 1.5} {
        set points {}
        for {set step 5} {$step <= 43} {incr step} {
            set iin [expr {$step * 2.0 ** -30}]
            set factor [expr {$step == 5 ? $factor_low : $step == 43 ? $factor_high : 1.0}]
            lappend points [list $iin [expr {$iin * $iin * $factor}]]
        }
        foreach order [list $points [lreverse $points]] {
            set result [law::error $order 1.0]
            same error_pct [dict get $result error_pct] 50.0
            same worst_iin [dict get $result worst_iin] [expr {5 * 2.0 ** -30}]
        }
    }
}

check "law: 8 points pass, 7 are refused" {
    near error_pct [dict get [law::error [exact_points 5 40 8] $iref] error_pct] 0.0 1e-9
    raises {law::error [exact_points 5 40 7] $iref} "7 points*"
}

check "law: a sweep from 6 nA is refused" {
    raises {law::error [exact_points 6 40 36] $iref} "sweep covers*"
}

check "law: Iref of 0 and of -10 nA are refused" {
    raises {law::error [exact_points 5 40 36] 0} "Iref must be*"
    raises {law::error [exact_points 5 40 36] -10e-9} "Iref must be*"
}

check "law: a nan field is refused" {
    set path [file join $scratch nan.dat]
    set channel [open $path w]
    foreach point [exact_points 5 40 36] {
        puts $channel " [lindex $point 0] [lindex $point 0] [lindex $point 0] [lindex $point 1]"
    }
    puts $channel " 4e-08 4e-08 4e-08 nan"
    close $channel
    raises {law::read_wrdata $path} "*not a number*"
}

# Write exact-law rows as "sweep iin sweep iout", each column scaled by its factor
proc scaled_law_file {name factors} {
    global scratch
    lassign $factors first second third fourth
    set path [file join $scratch $name]
    set channel [open $path w]
    foreach point [exact_points 5 40 36] {
        lassign $point iin iout
        puts $channel " [expr {$first * $iin}] [expr {$second * $iin}] [expr {$third * $iin}] [expr {$fourth * $iout}]"
    }
    close $channel
    return $path
}

check "law: unequal sweep columns are refused" {
    set path [scaled_law_file columns.dat {1 1 1.01 1}]
    raises {law::read_wrdata $path} "*sweep values*differ"
}

check "law points: the bent law at 4% gives +4% at 5 nA and -4% at 40 nA" {
    set points [law::read_wrdata [file join $cases law_bend4.dat]]
    set errors [law::point_errors $points $iref]
    same count [llength $errors] 36
    near "error at 5 nA" [lindex $errors 0] 4.0 1e-9
    near "error at 40 nA" [lindex $errors end] -4.0 1e-9
}

check "law points: the largest point error is the law error in both orders" {
    foreach name {p3_m5 m5_p3} {
        foreach order {up down} {
            set points [law::read_wrdata [file join $cases law_ends_${name}_$order.dat]]
            set largest [tcl::mathfunc::max {*}[lmap error [law::point_errors $points $iref] {expr {abs($error)}}]]
            near "$name $order" $largest [dict get [law::error $points $iref] error_pct] 1e-9
        }
    }
}

check "law points: the sweep value leads each point when asked, apart from the measured Iin" {
    set path [scaled_law_file sweep.dat {1 1.02 1 1.0404}]
    set points [law::read_wrdata $path 1]
    same "first sweep value" [lindex $points 0 0] 5e-09
    near "first measured Iin" [lindex $points 0 1] 5.1e-9 1e-21
    same "plain form" [lindex [law::read_wrdata $path] 0] [lrange [lindex $points 0] 1 2]
}

check "law points: a garbled file is refused" {
    raises {law::point_errors [law::read_wrdata [file join $cases law_garbled.dat]] $iref} "*law_garbled.dat:*"
}

# Check the command-line form
check "law cli: exact law prints error_pct last" {
    set result [run_script $law_script [file join $cases law_exact.dat] $iref]
    same "exit code" [dict get $result code] 0
    if {![regexp {^error_pct = } [lindex [dict get $result lines] end]]} {
        error "last line is \"[lindex [dict get $result lines] end]\""
    }
    near error_pct [figure $result error_pct] 0.0 1e-9
}

check "law cli: gain of 2 prints gain = 2" {
    set result [run_script $law_script [file join $cases law_gain2.dat] $iref]
    same "exit code" [dict get $result code] 0
    near gain [figure $result gain] 2.0 1e-9
    near error_pct [figure $result error_pct] 0.0 1e-9
}

check "law cli: bent law at 6% prints worst_iin_na = 40" {
    set result [run_script $law_script [file join $cases law_bend6.dat] $iref]
    same "exit code" [dict get $result code] 0
    near worst_iin_na [figure $result worst_iin_na] 40.0 1e-9
    near error_pct [figure $result error_pct] 6.0 1e-5
}

foreach {label name iref_text} {
    "a missing file" law_missing.dat 10e-9
    "a garbled line" law_garbled.dat 10e-9
    "3 points" law_three_points.dat 10e-9
    "a negative Iout" law_negative_iout.dat 10e-9
    "a sweep from 5 to 20 nA" law_short_span.dat 10e-9
    "an IREF of abc" law_exact.dat abc
} {
    check "law cli: refuses $label" [list apply {{name iref_text} {
        global law_script cases
        refused [run_script $law_script [file join $cases $name] $iref_text] error_pct
    }} $name $iref_text]
}

check "law cli: ngspice wrdata output is read as written" {
    set deck [file join $cases wrdata_square.cir]
    set folder [file join $scratch ngspice]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message"
    }
    set result [run_script $law_script [file join $folder wrdata_square.dat] $iref]
    same "exit code" [dict get $result code] 0
    near gain [figure $result gain] 1.5 1e-6
    near error_pct [figure $result error_pct] 0.0 1e-5
    if {"law_error: 36 points from [file join $folder wrdata_square.dat]" ni [dict get $result lines]} {
        error "36 points not read"
    }
}

# Check the trim search
set table {4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9 11e-9}

check "trim: E4 7.2 nA gives code 3" {
    same code [trim::nearest 7.2e-9 $table] 3
}

check "trim: E4 7.6 nA gives code 4" {
    same code [trim::nearest 7.6e-9 $table] 4
}

check "trim: E4 7.49 nA gives code 4 by ratio, where the difference gives 3" {
    same "linear nearest" [expr {abs(7.49 - 7) < abs(8 - 7.49) ? 3 : 4}] 3
    same code [trim::nearest 7.49e-9 $table] 4
}

check "trim: a tie in ratio takes the lower code" {
    same code [trim::nearest [expr {sqrt(7e-9 * 8e-9)}] $table] 3
    same code [trim::nearest 6e-9 {1e-9 2e-9 4e-9 9e-9 10e-9 11e-9 12e-9 13e-9}] 2
}

check "trim: E4 below and above the table gives 0 and 7" {
    same "code below" [trim::nearest 2e-9 $table] 0
    same "code above" [trim::nearest 20e-9 $table] 7
}

check "trim: falling thresholds are refused" {
    raises {trim::nearest 7.2e-9 [lreverse $table]} "*rise*"
}

check "trim: equal neighbouring thresholds are refused" {
    raises {trim::nearest 7.2e-9 [lreplace $table 4 4 7e-9]} "*rise*"
}

check "trim: 7 thresholds are refused" {
    raises {trim::nearest 7.2e-9 [lrange $table 0 6]} "7 thresholds*"
}

check "trim: a non-numeric threshold is refused" {
    raises {trim::nearest 7.2e-9 [lreplace $table 5 5 9n]} "threshold must be*"
}

check "trim: E4 of 0 is refused" {
    raises {trim::nearest 0 $table} "E4 must be*"
}

check "trim: threshold_mv is 4.0 at E4 and 8.0 at 4 E4" {
    same "threshold at E4" [trim::threshold_mv 7.2e-9 7.2e-9] 4.0
    same "threshold at 4 E4" [trim::threshold_mv 7.2e-9 [expr {4 * 7.2e-9}]] 8.0
    near "threshold at E4/4" [trim::threshold_mv 7.2e-9 1.8e-9] 2.0 1e-12
}

check "trim cli: E4 7.2 nA prints code 3 and its threshold" {
    set result [run_script $trim_script 7.2e-9 {*}$table]
    same "exit code" [dict get $result code] 0
    same trim_code [figure $result trim_code] 3
    near threshold_mv [figure $result threshold_mv] [expr {4.0 * sqrt(7.0 / 7.2)}] 1e-5
}

foreach {label arguments} [list \
    "falling thresholds" [list 7.2e-9 {*}[lreverse $table]] \
    "7 thresholds" [list 7.2e-9 {*}[lrange $table 0 6]] \
    "a non-numeric threshold" [list 7.2e-9 {*}[lreplace $table 5 5 abc]] \
    "E4 of 0" [list 0 {*}$table]] {
    check "trim cli: refuses $label" [list apply {{arguments} {
        global trim_script
        set result [run_script $trim_script {*}$arguments]
        refused $result trim_code
        refused $result threshold_mv
    }} $arguments]
}

# Check the deck substitutions of the command benches
set bench_script [file join $root scripts bench_lib.tcl]
source $bench_script
set frame_template [bench::read_text [file join $root benches wake frame.sp]]
set deck_case [bench::read_text [file join $cases deck_params.sp]]

check "deck: sets each parameter on its own line" {
    set text [bench::set_params $deck_case {amplitude 4m trim 6 ibias_current 45n}]
    same "amplitude line" [regexp -line {^\.param amplitude=4m$} $text] 1
    same "trim line" [regexp -line {^\.param trim=6$} $text] 1
    same "ibias line" [regexp -line {^\.param ibias_current=45n$} $text] 1
    same "old amplitude" [regexp -line {^\.param amplitude=10m$} $text] 0
    same "bit time kept" [regexp -line {^\.param bit_time=250u$} $text] 1
}
check "deck: refuses a parameter that the deck lacks" {
    raises {bench::set_params $deck_case {amplitde 4m}} "0 .param lines for amplitde*"
}
check "deck: refuses a parameter set on two lines" {
    raises {bench::set_params "$deck_case\n.param trim=2\n" {trim 6}} "2 .param lines for trim*"
}
check "deck: refuses a parameter that shares a line" {
    raises {bench::set_params ".param vdd=1.2 trim=3\n" {trim 6}} "0 .param lines for trim*"
}
check "deck: refuses a value that is not a number" {
    raises {bench::set_params $deck_case {trim {6 amplitude=1}}} "*is not a number for trim"
    raises {bench::set_params $deck_case {trim &}} "*is not a number for trim"
}
check "deck: fills placeholders" {
    same "filled" [bench::fill "a @ONE@ b @TWO@" {@ONE@ 1 @TWO@ 2}] "a 1 b 2"
}
check "deck: refuses a placeholder that the template lacks" {
    raises {bench::fill "a @ONE@" {@ONE@ 1 @TWO@ 2}} "no @TWO@ in the template"
}
check "deck: refuses a placeholder left unfilled" {
    raises {bench::fill "a @ONE@ @THREE@" {@ONE@ 1}} "@THREE@ is left unfilled"
}
check "deck: splits NAME=VALUE words and refuses others" {
    same "pairs" [bench::assignments {ibias_current=45n trim=2}] {ibias_current 45n trim 2}
    raises {bench::assignments {ibias_current}} "*is not NAME=VALUE"
}
check "deck: the wake frame takes amplitude, trim and ibias_current" {
    set text [bench::set_params $frame_template {amplitude 3m trim 5 ibias_current 55n}]
    same "amplitude" [regexp -line {^\.param amplitude=3m$} $text] 1
    raises {bench::set_params $frame_template {ibias 55n}} "0 .param lines for ibias*"
}
check "deck: the wake frame takes the code, the frame and its first burst" {
    set text [bench::set_params $frame_template {code 255 frame 127 burst_on 1 burst_off 8}]
    same "code" [regexp -line {^\.param code=255$} $text] 1
    same "frame" [regexp -line {^\.param frame=127$} $text] 1
    same "burst_on" [regexp -line {^\.param burst_on=1$} $text] 1
}
check "wake bench: the first burst of a frame" {
    same "0x35" [bench::first_burst 53] {2 4}
    same "0x7F" [bench::first_burst 127] {1 8}
    same "0xAC" [bench::first_burst 172] {0 1}
    same "0x01" [bench::first_burst 1] {7 8}
    same "0x00" [bench::first_burst 0] {8 8}
    raises {bench::first_burst 256} "frame 256 is not a byte"
    raises {bench::first_burst x} "frame x is not a byte"
    raises {bench::first_burst 0x7F} "frame 0x7F is not a byte"
}
check "wake bench: refuses a code or frame that is not a byte" {
    foreach argument {code=256 frame=-1 code=0x7F frame=x} {
        set result [run_script [file join $root scripts wake_bench.tcl] 10 $argument]
        refused $result latency_us
        if {![string match "*is not a byte*" [dict get $result message]]} {
            error "refused for another reason: [dict get $result message]"
        }
    }
}
check "testbench counts: one count is read, in either order of the lines" {
    same "failures" [bench::count "PASS a\nfailures = 3\nmore" failures] 3
    same "false_wakes" [bench::count "own_misses = 2\nfalse_wakes = 17" false_wakes] 17
    same "own_misses" [bench::count "false_wakes = 17\nown_misses = 2" own_misses] 2
}
check "testbench counts: a missing, doubled or garbled count is refused" {
    raises {bench::count "failures = 1\nfailures = 0" failures} "*printed 2 failures counts*"
    raises {bench::count "nothing here" failures} "*printed 0 failures counts*"
    raises {bench::count "failures = x" failures} "*printed 0 failures counts*"
    raises {bench::count "failures = -1" failures} "*printed 0 failures counts*"
    raises {bench::count "own_failures = 1" failures} "*printed 0 failures counts*"
}
check "wake bench: refuses a trim code out of range" {
    foreach code {8 -1 x} {
        set result [run_script [file join $root scripts wake_bench.tcl] 10 trim=$code]
        refused $result latency_us
        if {![string match "*trim=$code is not a code*" [dict get $result message]]} {
            error "refused for another reason: [dict get $result message]"
        }
    }
}
check "wake bench: refuses an argument that is not NAME=VALUE" {
    set result [run_script [file join $root scripts wake_bench.tcl] 10 ibias_current]
    refused $result latency_us
}

# Check the flow's report reading
set flow_script [file join $root scripts logic_flow.tcl]
source $flow_script

proc flow_case {name} {
    global cases
    return [file join $cases $name]
}

check "flow: a known report gives its setup and hold slack" {
    set result [flow::worst_slack [list slow [flow_case flow_slow.rpt] fast [flow_case flow_slow.rpt]]]
    same setup [dict get $result setup] 15256.06
    same hold [dict get $result hold] 0.268
}

check "flow: the worst setup and the worst hold come from their own corners, in both orders" {
    foreach order {forward reverse} {
        set reports [list slow [flow_case flow_setup_worse.rpt] fast [flow_case flow_hold_worse.rpt]]
        if {$order eq "reverse"} {
            set reports [list fast [flow_case flow_hold_worse.rpt] slow [flow_case flow_setup_worse.rpt]]
        }
        set result [flow::worst_slack $reports]
        same "setup ($order)" [dict get $result setup] 12.5
        same "setup corner ($order)" [dict get $result setup_corner] slow
        same "hold ($order)" [dict get $result hold] -0.05
        same "hold corner ($order)" [dict get $result hold_corner] fast
    }
}

check "flow: one corner is refused" {
    raises {flow::worst_slack [list slow [flow_case flow_slow.rpt]]} "need at least two corners*"
}

foreach {label name pattern} {
    "a missing report" flow_missing.rpt "cannot read*"
    "a garbled slack" flow_garbled.rpt "*is not a number*"
    "a report without hold slack" flow_no_hold.rpt "0 \"worst slack min\" lines*"
    "a report with two hold lines" flow_two_holds.rpt "2 \"worst slack min\" lines*"
    "an unconstrained design" flow_unconstrained.rpt "*is not a number: \"INF\""
} {
    check "flow: refuses $label at either corner" [list apply {{name pattern} {
        raises {flow::worst_slack [list slow [flow_case $name] fast [flow_case flow_slow.rpt]]} $pattern
        raises {flow::worst_slack [list slow [flow_case flow_slow.rpt] fast [flow_case $name]]} $pattern
    }} $name $pattern]
}

check "flow: a clean route counts the last router and antenna lines" {
    same violations [flow::route_violations [flow_case flow_route_clean.log]] 0
}

check "flow: violations left by the router and the antenna check add up" {
    same violations [flow::route_violations [flow_case flow_route_left.log]] 4
}

check "flow: a route log without an antenna count or a file is refused" {
    raises {flow::route_violations [flow_case flow_route_no_antenna.log]} "no ANT-0002*"
    raises {flow::route_violations [flow_case flow_missing.log]} "cannot read*"
    raises {flow::route_violations [flow_case flow_slow.rpt]} "no DRT-0199*"
}

check "flow: total power is read from the Total row" {
    same power [flow::total_power [flow_case flow_slow.rpt]] 3.9821e-07
}

check "flow: a Total that is not the sum of its parts, or no Total, is refused" {
    raises {flow::total_power [flow_case flow_power_sum.rpt]} "*not the sum*"
    raises {flow::total_power [flow_case flow_setup_worse.rpt]} "0 Total rows*"
}

check "flow cli: refuses a FLOW_HOME without the flow" {
    set saved [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
    set env(FLOW_HOME) [file join $scratch noflow]
    set result [run_script $flow_script]
    if {$saved eq ""} {
        unset env(FLOW_HOME)
    } else {
        set env(FLOW_HOME) $saved
    }
    refused $result setup_slack_ns
    refused $result route_violations
}

# Check the model fit and the model
source [file join $root tests model_tests.tcl]

# Check the noise arithmetic
source [file join $root scripts noise_estimate.tcl]

proc spectrum {name} {
    global cases
    return [noise::read_spectrum [file join $cases $name]]
}

check "noise: flat 2 pA/rtHz over 20 kHz gives 2 pA times sqrt(20 kHz)" {
    set points [spectrum noise_flat.dat]
    same points [llength $points] 11
    near density [noise::density_at $points 125e3] 2e-12 1e-24
    near "rms on the grid" [noise::rms $points 115e3 135e3] [expr {2e-12 * sqrt(20e3)}] 1e-20
    near "rms off the grid" [noise::rms $points 112.5e3 132.5e3] [expr {2e-12 * sqrt(20e3)}] 1e-20
}

check "noise: a power ramp is integrated and interpolated in power" {
    set points [spectrum noise_ramp.dat]
    near rms [noise::rms $points 105e3 145e3] [expr {sqrt(5e-20)}] 1e-18
    near density [noise::density_at $points 125e3] [expr {sqrt(1.25) * 1e-12}] 1e-20
    near "density at the low end" [noise::density_at $points 100e3] 1e-12 1e-20
}

check "noise: a band beyond the sweep or an empty band is refused" {
    set points [spectrum noise_flat.dat]
    raises {noise::rms $points 95e3 125e3} "*outside the sweep*"
    raises {noise::rms $points 125e3 155e3} "*outside the sweep*"
    raises {noise::rms $points 125e3 125e3} "*is empty"
    raises {noise::density_at $points 99e3} "*outside the sweep*"
}

check "noise: referring to the tank multiplies by the tank gain over the output gain" {
    near "tank figure" [noise::to_tank 1e-12 5e-5 20] 4e-7 1e-19
    near "swapped gains" [noise::to_tank 1e-12 20 5e-5] 2.5e-18 1e-30
    raises {noise::to_tank 1e-12 0 20} "the output gain must be*"
    raises {noise::to_tank 1e-12 5e-5 abc} "the tank gain must be*"
}

foreach {label name pattern} {
    "a missing file" noise_missing.dat "couldn't open*"
    "a garbled density" noise_garbled.dat "*not a number*"
    "a negative density" noise_negative.dat "*is not positive"
    "falling frequencies" noise_falling.dat "*does not rise"
    "three columns" noise_three_columns.dat "*expected frequency and density*"
} {
    check "noise: refuses $label" [list raises [list spectrum $name] $pattern]
}

check "noise: ngspice's resistor spectrum integrates to 4kTRB" {
    set folder [file join $scratch noise]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file join $cases wrdata_noise.cir] > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message"
    }
    set points [noise::read_spectrum [file join $folder wrdata_noise.dat]]
    same points [llength $points] 101
    set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * 100e3 * 30e3)}]
    near rms [noise::rms $points 110e3 140e3] $expected [expr {1e-5 * $expected}]
}

# Run the resistor deck on plain resistors, one of them with half its resistance noiseless
check "noise deck: the resistor ratio is 1 for a plain resistor and 0.5 for half a noisy one" {
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $scratch noise_deck]
    file mkdir $folder
    set stubs [join {
        ".temp 27"
        ".subckt rppd 1 2 bn w=1 l=1 b=0"
        "r1 1 2 100k"
        ".ends"
        ".subckt rhigh 1 2 bn w=1 l=1 b=0"
        "r1 1 m 50k"
        "r2 m 2 50k noisy=0"
        ".ends"
    } \n]
    set text [bench::read_text [file join $root benches noise_resistor.sp]]
    if {[regsub -line {^\.lib cornerRES\.lib res_typ$} $text $stubs text] != 1} {
        error "no .lib line to replace in noise_resistor.sp"
    }
    bench::write_text [file join $folder deck.sp] $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > deck.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message"
    }
    set log [bench::read_text [file join $folder deck.log]]
    foreach {name expected} {rppd_noise_ratio 1.0 rhigh_noise_ratio 0.5 rppd_ohm 100e3 rhigh_ohm 100e3} {
        if {![regexp -line "^$name = (\\S+)" $log -> value]} {
            error "no $name in the log"
        }
        near $name $value $expected [expr {1e-4 * $expected}]
    }
}

# Check the datasheet plots' table reader
source [file join $root scripts datasheet_plots.tcl]

check "plot table: named columns are read from the first table in the order asked" {
    set path [file join $cases table_known.md]
    same "y then x" [plots::read_table $path {y_na x_v}] {{0.75 1.2} {-0.25 1.08}}
    same "x then y" [plots::read_table $path {x_v y_na}] {{1.2 0.75} {1.08 -0.25}}
}

foreach {label name columns pattern} {
    "a missing column" table_known.md {x_v z_na} "*has no column \"z_na\"*"
    "a text column" table_known.md {label} "*column label: not a number*"
    "a garbled cell" table_garbled.md {x_v y_na} "*table_garbled.md:6: column y_na: not a number*"
    "a short row" table_short_row.md {x_v} "*table_short_row.md:6: 1 cells*"
    "a file without a table" table_none.md {x_v} "*holds no pipe table"
    "a missing file" table_missing.md {x_v} "couldn't open*"
} {
    check "plot table: refuses $label" [list raises [list plots::read_table [file join $cases $name] $columns] $pattern]
}

check "plot curves: rows split by group in both orders, each sorted by x" {
    set rows {{1.08 0 0.70} {1.2 0 0.75} {1.08 70 0.90} {1.2 70 0.95}}
    set expected {{0 C} {{1.08 0.70} {1.2 0.75}} {70 C} {{1.08 0.90} {1.2 0.95}}}
    same "ascending" [plots::by_group $rows "%g C"] $expected
    same "descending" [plots::by_group [lreverse $rows] "%g C"] [list {70 C} {{1.08 0.90} {1.2 0.95}} {0 C} {{1.08 0.70} {1.2 0.75}}]
}

check "plot curves: rows split by column keep x from the first" {
    same curves [plots::by_column {{5 0.5 3.3} {40 -0.5 -3.3}} {tt slow_cold}] {tt {{5 0.5} {40 -0.5}} slow_cold {{5 3.3} {40 -3.3}}}
}

foreach {name columns} {
    energy_amplitude {amplitude_mv transistors_na model_na}
    threshold_trim {code tt_mv slow_cold_mv fast_hot_mv}
} {
    check "plot table: the test table $name.md reads in full" [list apply {{name columns} {
        global cases
        set rows [plots::read_table [file join $cases datasheet $name.md] $columns]
        if {[llength $rows] < 5} {
            error "[llength $rows] rows"
        }
    }} $name $columns]
}

# Run the logic tests where they exist
set logic_script [file join $root tests logic run.tcl]
if {[file exists $logic_script]} {
    puts "logic: running tests/logic/run.tcl"
    set here [pwd]
    cd $root
    set status [catch {exec $tclsh $logic_script 2>@1} output options]
    cd $here
    set exit_code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        set exit_code [expr {[lindex $error_code 0] eq "CHILDSTATUS" ? [lindex $error_code 2] : "none"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set counts {}
    foreach line [split $output \n] {
        puts "  logic: $line"
        if {[regexp {^(\d+) passed, (\d+) failed$} [string trim $line] -> logic_passed logic_failed]} {
            set counts [list $logic_passed $logic_failed]
        }
    }
    if {$counts eq ""} {
        puts "FAIL logic: no \"N passed, N failed\" line (exit $exit_code)"
        incr failed
    } else {
        lassign $counts logic_passed logic_failed
        incr passed $logic_passed
        incr failed $logic_failed
        if {$exit_code != 0 && $logic_failed == 0} {
            puts "FAIL logic: exit $exit_code with no failure counted"
            incr failed
        }
    }
} else {
    puts "logic: tests/logic/run.tcl not present, not run"
}

file delete -force $scratch

if {[llength $missed] > 0} {
    puts "known misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
