# Command bench helpers

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder ""
}

proc bench::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc bench::need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        bench::fail "$name is not set; run this through signoff"
    }
    return $::env($name)
}

# Take the run folder, corner header and cell netlist from signoff
proc bench::setup {} {
    variable folder
    set folder [bench::need_env SIGNOFF_DIR]
    return [list [bench::need_env SIGNOFF_HEADER] [bench::need_env SIGNOFF_NETLIST]]
}

proc bench::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Turn a deck's text into one for a corner: its own models, cells and temperature give way
proc bench::corner_text {text directory header netlist} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s} $line] || [regexp -nocase {^\s*\.temp\s} $line]
            || [regexp -nocase {^\s*\.include\s+\S*build/xschem/} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $directory $path]"
        }
        lappend lines $line
    }
    return [join [linsert $lines 1 ".include $header" ".include $netlist"] \n]
}

# Write a bench deck for this corner into the run folder
proc bench::corner_deck {deck header netlist} {
    variable folder
    set directory [file dirname [file normalize $deck]]
    set path [file join $folder [file tail $deck]]
    bench::write_text $path [bench::corner_text [bench::read_text $deck] $directory $header $netlist]
    return $path
}

# Read a finished run's log, failing on any ngspice error
proc bench::check_log {deck log status message} {
    set text [bench::read_text $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\b|[Tt]imestep too small|simulation\(s\) aborted|failed!|^\s*\w+\s*=\s*failed} $line]} {
            bench::fail "[file tail $deck]: $line (see $log)"
        }
    }
    if {$status} {
        bench::fail "[file tail $deck]: ngspice stopped: $message (see $log)"
    }
    return $text
}

# Run one deck in the run folder and return its log, failing on any ngspice error
proc bench::simulate {deck} {
    variable folder
    set log [file rootname $deck].log
    puts "[file rootname [file tail $::argv0]]: running [file tail $deck]"
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message]
    return [bench::check_log $deck $log $status $message]
}

# Run decks in the run folder, a few at a time, and return their logs in order
proc bench::simulate_all {decks jobs} {
    variable folder
    variable pool
    cd $folder
    set pool [dict create next 0 running 0 done 0 decks $decks results {}]
    while {[dict get $pool running] < $jobs && [bench::start_next]} {}
    while {[dict get $pool done] < [llength $decks]} {
        vwait bench::pool
    }
    return [lmap deck $decks {
        lassign [dict get $pool results $deck] log status message
        bench::check_log $deck $log $status $message
    }]
}

proc bench::start_next {} {
    variable pool
    set index [dict get $pool next]
    if {$index >= [llength [dict get $pool decks]]} {
        return 0
    }
    set deck [lindex [dict get $pool decks] $index]
    set log [file rootname $deck].log
    puts "[file rootname [file tail $::argv0]]: running [file tail $deck]"
    set channel [open [list | ngspice -b [file tail $deck] 2>@1] r]
    set output [open $log w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list bench::finished $deck $log $channel $output]
    dict incr pool next
    dict incr pool running
    return 1
}

proc bench::finished {deck log channel output} {
    variable pool
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    close $output
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set pool results $deck [list $log $status $message]
    dict incr pool running -1
    dict incr pool done
    bench::start_next
}

# Fill the @NAME@ placeholders of a template, failing on one that is missing or left over
proc bench::fill {text replacements} {
    foreach {placeholder value} $replacements {
        if {[string first $placeholder $text] < 0} {
            error "no $placeholder in the template"
        }
    }
    set text [string map $replacements $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "$placeholder is left unfilled"
    }
    return $text
}

# Set .param lines of a deck, failing unless each name stands on exactly one line
proc bench::set_params {text assignments} {
    foreach {name value} $assignments {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "\"$name\" is not a parameter name"
        }
        if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?[a-zA-Z]*$} $value]} {
            error "\"$value\" is not a number for $name"
        }
        set pattern "(?n)^\\.param\\s+$name\\s*=\\s*\\S+\\s*$"
        set count [regsub -all $pattern $text ".param $name=$value" text]
        if {$count != 1} {
            error "$count .param lines for $name, exactly 1 needed"
        }
    }
    return $text
}

# Write a deck from a template into the run folder, with its placeholders filled and its parameters set
proc bench::write_deck {template name replacements {assignments {}}} {
    set text [bench::read_text $template]
    if {[catch {
        set text [bench::set_params [bench::fill $text $replacements] $assignments]
    } message]} {
        bench::fail "[file tail $template]: $message"
    }
    set path [file join $bench::folder $name]
    bench::write_text $path $text
    return $path
}

# Split NAME=VALUE words into a list of names and values
proc bench::assignments {words} {
    set assignments {}
    foreach word $words {
        if {![regexp {^([^=]+)=(.*)$} $word -> name value]} {
            error "\"$word\" is not NAME=VALUE"
        }
        lappend assignments $name $value
    }
    return $assignments
}

# Put the compiled correlator and its d_cosim card in a run folder, and return the card's path
# The logic is linked beside the decks, since ngspice lowers the case of sim_args paths.
proc bench::cosim_card {folder} {
    variable root
    set vvp [file join $root build logic correlator.vvp]
    if {![file readable $vvp]} {
        error "$vvp is missing; run make first"
    }
    file delete -force [file join $folder correlator.vvp]
    file link -symbolic [file join $folder correlator.vvp] $vvp
    set card [bench::fill [bench::read_text [file join $root spice correlator_cosim.spice]] \
        [list {$ROOT/build/logic/correlator.vvp} ./correlator.vvp]]
    set path [file join $folder correlator_cosim.spice]
    bench::write_text $path $card
    return $path
}

# Give the first and last bit times of a frame's first burst of field, bit 7 sent first
proc bench::first_burst {frame} {
    if {![regexp {^(0|[1-9][0-9]*)$} $frame] || $frame > 255} {
        error "frame $frame is not a byte"
    }
    set on 0
    while {$on < 8 && !(($frame >> (7 - $on)) & 1)} {
        incr on
    }
    set off $on
    while {$off < 8 && (($frame >> (7 - $off)) & 1)} {
        incr off
    }
    return [list $on $off]
}

# Take signoff's run folder, or a folder under build for a run by hand
proc bench::run_folder {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic $name]
    }
    file mkdir $folder
    return $folder
}

# Fail unless every source is readable and every tool is on PATH
proc bench::need {sources tools} {
    foreach path $sources {
        if {![file readable $path]} {
            bench::fail "$path is missing"
        }
    }
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            bench::fail "$tool not found on PATH"
        }
    }
}

# Run a compiled testbench, keep what it prints in log, and fail when it stops early
proc bench::run_testbench {label command log} {
    puts "[file rootname [file tail $::argv0]]: running $label"
    set status [catch {exec {*}$command 2>@1} output]
    bench::write_text $log $output
    puts $output
    if {$status} {
        bench::fail "$label stopped before the end: [lindex [split $output \n] end]"
    }
    return $output
}

# Compile Icarus sources with top module top into image, failing on a warning, and return what vvp prints
proc bench::icarus {top image sources {options {}}} {
    bench::need $sources {iverilog vvp}
    file delete -force $image
    puts "[file rootname [file tail $::argv0]]: compiling [llength $sources] files"
    if {[catch {exec iverilog -g2012 -Wall -s $top {*}$options -o $image {*}$sources 2>@1} message]} {
        bench::fail "iverilog: $message"
    }
    if {[regexp -nocase {warning} $message]} {
        bench::fail "iverilog printed warnings: $message"
    }
    return [bench::run_testbench $top [list vvp -n $image] [file rootname $image].log]
}

# Build a Verilator binary of top in folder, failing on any warning, and return what it prints
proc bench::verilator {top folder sources {options {}}} {
    bench::need $sources verilator
    set build [file join $folder obj_dir]
    file delete -force $build
    puts "[file rootname [file tail $::argv0]]: verilating [llength $sources] files"
    if {[catch {exec verilator --binary --timing -j 1 --top-module $top -Mdir $build -o $top \
            {*}$options {*}$sources 2>@1} message]} {
        bench::fail "verilator: $message"
    }
    if {[regexp {%Warning} $message]} {
        bench::fail "verilator printed warnings: $message"
    }
    return [bench::run_testbench $top [list [file join $build $top]] [file join $folder $top.log]]
}

# Read a count that a testbench prints exactly once as name = N
proc bench::count {output name} {
    set counts [regexp -all -line -inline "^$name = (\\d+)\$" $output]
    if {[llength $counts] != 2} {
        error "the testbench printed [expr {[llength $counts] / 2}] $name counts, exactly 1 needed"
    }
    return [lindex $counts 1]
}

# Read one figure written as name = value
proc bench::figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        bench::fail "no figure $name in the log"
    }
    return $value
}
