# Record helpers

source [file join [file dirname [info script]] bench_lib.tcl]

namespace eval records {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable parallel [expr {[info exists ::env(RECORDS_JOBS)] && [string is integer -strict $::env(RECORDS_JOBS)] ? $::env(RECORDS_JOBS) : 2}]
    variable cells {bias_gen gm_pair rectifier rect_mirror squarer lp_filter comparator}
    variable options "method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14"
}

proc records::say {message} {
    puts "[file rootname [file tail $::argv0]]: $message"
    flush stdout
}

proc records::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

interp alias {} records::read_text {} bench::read_text

proc records::write_text {path text} {
    file mkdir [file dirname $path]
    bench::write_text $path $text
}

# Write a corner header with the kit's corner files, as signoff does
proc records::header {path process temp vdd passives seed {mismatch 0}} {
    variable options
    if {![info exists ::env(PDK_ROOT)]} {
        records::fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set mos mos_$process$suffix
    set lines [list "* run at $process, $vdd V, $temp C, res $passives, cap $passives, seed $seed" \
        ".lib [file join $models cornerMOSlv.lib] $mos" \
        ".lib [file join $models cornerMOShv.lib] $mos" \
        ".lib [file join $models cornerRES.lib] res_$passives$suffix" \
        ".lib [file join $models cornerCAP.lib] cap_$passives$suffix" \
        ".lib [file join $models cornerHBT.lib] hbt_$passives" \
        ".lib [file join $models cornerDIO.lib] dio_$process" \
        ".include [file join $models sg13g2_bondpad.lib]" \
        ".option seed=$seed $options" \
        ".temp $temp" \
        ".param vdd=$vdd"]
    records::write_text $path "[join $lines \n]\n"
    return $path
}

# Write a netlist that includes every analog cell and the kit's standard cells
proc records::netlist {path} {
    variable root
    variable cells
    set lines [list "* cells of the receiver"]
    foreach cell $cells {
        set file [file join $root build xschem $cell.spice]
        if {![file readable $file]} {
            records::fail "$file is missing; run make netlist first"
        }
        lappend lines ".include $file"
    }
    lappend lines ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    records::write_text $path "[join $lines \n]\n"
    return $path
}

# Turn a bench deck into a run deck for a header, with its parameters set
proc records::corner_deck {deck folder header netlist {assignments {}}} {
    set directory [file dirname [file normalize $deck]]
    if {[catch {set text [bench::set_params [records::read_text $deck] $assignments]} message]} {
        records::fail "[file tail $deck]: $message"
    }
    set path [file join $folder run.sp]
    records::write_text $path [bench::corner_text $text $directory $header $netlist]
    return $path
}

proc records::quote {word} {
    return "'[string map [list ' '\\''] $word]'"
}

# Run jobs of {label folder environment command}, two at a time, each logging to folder/run.log with its CPU time
proc records::run {jobs} {
    variable root
    variable parallel
    set timer /usr/bin/time
    if {![file executable $timer]} {
        records::fail "$timer is missing, so the runs' CPU time cannot be read"
    }
    set results [dict create]
    set queue $jobs
    while {[llength $queue] > 0} {
        set batch [lrange $queue 0 [expr {$parallel - 1}]]
        set queue [lrange $queue $parallel end]
        set running {}
        foreach job $batch {
            lassign $job label folder environment command
            file mkdir $folder
            set log [file join $folder run.log]

            # Load the kit's device models in every run folder, as a plain ngspice run needs
            file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
            set words [list PDK=ihp-sg13g2]
            foreach {name value} $environment {
                lappend words [records::quote "$name=$value"]
            }
            lappend words $timer -f [records::quote "cpu_user_s = %U\ncpu_system_s = %S"]
            foreach word $command {
                lappend words [records::quote $word]
            }
            set script "cd [records::quote $root] && exec env [join $words] > [records::quote $log] 2>&1"
            records::say "running $label"
            lappend running $label $log [open [list | /bin/sh -c $script] r]
        }
        foreach {label log channel} $running {
            set status ok
            if {[catch {close $channel}]} {
                set status failed
            }
            set text [expr {[file readable $log] ? [records::read_text $log] : ""}]
            foreach line [split $text \n] {
                if {[regexp {^\s*(Error|ERROR)\b|[Tt]imestep too small|simulation\(s\) aborted} $line]} {
                    set status failed
                }
            }
            records::say "$label: $status"
            dict set results $label [list $status $text]
        }
    }
    return $results
}

# Add up the CPU seconds of every job in a result of records::run
proc records::cpu_seconds {results} {
    set total 0.0
    dict for {label result} $results {
        set text [lindex $result 1]
        foreach name {cpu_user_s cpu_system_s} {
            set value [records::figure $text $name]
            if {$value eq ""} {
                records::fail "$label: no $name line in its log"
            }
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Read a figure written as name = value, or an empty string
proc records::figure {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> found] && [string is double -strict $found]} {
            set value $found
        }
    }
    return $value
}

# Read several figures, writing missing for each one absent
proc records::figures {text names} {
    return [lmap name $names {
        set value [records::figure $text $name]
        expr {$value eq "" ? "missing" : $value}
    }]
}

# Write a record table in Markdown with its command and date
proc records::table {path title intro command header rows {source "the schematics"}} {
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set lines [list "# $title" "" $intro "" "Made by `$command` on $date from $source." ""]
    lappend lines "| [join $header { | }] |"
    lappend lines "|[string repeat {---|} [llength $header]]"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    records::write_text $path "[join $lines \n]\n"
    records::say "wrote $path"
}
