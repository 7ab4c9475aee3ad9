#!/usr/bin/env tclsh
# Datasheet plots

source [file join [file dirname [info script]] bench_lib.tcl]
source [file join [file dirname [info script]] law_error.tcl]

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Split one pipe-table line into its trimmed cells
proc plots::cells {line} {
    set line [string trim $line]
    return [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
}

# Read the first pipe table of a Markdown file and give the named columns of every row as numbers
proc plots::read_table {path columns} {
    set lines [split [bench::read_text $path] \n]

    # Find the header, the line above the first separator line
    set start -1
    for {set index 1} {$index < [llength $lines]} {incr index} {
        if {[regexp {^\s*\|(\s*:?-+:?\s*\|)+\s*$} [lindex $lines $index]]
            && [string match "|*|" [string trim [lindex $lines [expr {$index - 1}]]]]} {
            set start $index
            break
        }
    }
    if {$start < 0} {
        error "$path holds no pipe table"
    }
    set header [plots::cells [lindex $lines [expr {$start - 1}]]]
    set positions {}
    foreach column $columns {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            error "$path has no column \"$column\" (it has [join $header {, }])"
        }
        lappend positions $position
    }

    # Take rows until the table ends
    set rows {}
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![string match "|*|" [string trim $line]]} {
            break
        }
        set cells [plots::cells $line]
        if {[llength $cells] != [llength $header]} {
            error "$path:[expr {$index + 1}]: [llength $cells] cells, the header has [llength $header]"
        }
        set row {}
        foreach column $columns position $positions {
            if {[catch {law::number [lindex $cells $position]} value]} {
                error "$path:[expr {$index + 1}]: column $column: $value"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: the table has no rows"
    }
    return $rows
}

# Give the line of a record table that names its command, date and netlists, as plain text
proc plots::made_by {path} {
    if {![regexp -line {^Made by .*$} [bench::read_text $path] line]} {
        error "$path has no \"Made by\" line, so its plot could not name its run"
    }
    return [string map {` "" \\ "" \" '} $line]
}

# Break a title into lines of at most width characters
proc plots::wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines "\\n"]
}

# Write a gnuplot data block of x and y for each curve, as {title {x y} ...}
proc plots::data_blocks {curves} {
    set text ""
    set index 0
    foreach {title points} $curves {
        append text "\$curve$index << EOD\n"
        foreach point $points {
            append text "[join $point { }]\n"
        }
        append text "EOD\n"
        incr index
    }
    return $text
}

# Give the plot command for the curves and any horizontal limit lines, as {value title ...}
proc plots::plot_command {curves limits} {
    set parts {}
    set index 0
    foreach {title points} $curves {
        lappend parts "\$curve$index using 1:2 with linespoints linewidth 2 title \"$title\""
        incr index
    }
    foreach {value title} $limits {
        set key [expr {$title eq "" ? "notitle" : "title \"$title\""}]
        lappend parts "$value with lines dashtype 2 linecolor rgb \"black\" $key"
    }
    return "plot [join $parts ", \\\n    "]\n"
}

# Split rows into one curve per chosen column, with x from the first
proc plots::by_column {rows titles} {
    set curves {}
    set column 1
    foreach title $titles {
        lappend curves $title [lmap row $rows {list [lindex $row 0] [lindex $row $column]}]
        incr column
    }
    return $curves
}

# Split rows of x, group and y into one curve per group, in the order that the groups first appear
proc plots::by_group {rows label} {
    set groups {}
    foreach row $rows {
        lassign $row x group y
        dict lappend groups $group [list $x $y]
    }
    set curves {}
    dict for {group points} $groups {
        lappend curves [format $label $group] [lsort -real -index 0 $points]
    }
    return $curves
}

# Draw one PNG with gnuplot, failing when gnuplot stops or writes nothing
proc plots::draw {name table settings curves limits folder} {
    variable root
    set work [file join $root build plots]
    file mkdir $work $folder
    set png [file join $folder plot_$name.png]
    file delete -force $png
    set script "set terminal pngcairo size 640,400 noenhanced font \"sans,10\"\nset output \"$png\"\n"
    append script "set title \"[plots::wrap "[plots::made_by $table] Drawn by make datasheet_plots." 90]\" font \",8\"\n"
    append script "set grid\nset key below horizontal\n$settings\n"
    append script [plots::data_blocks $curves] [plots::plot_command $curves $limits]
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts -nonewline $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $path: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts "datasheet_plots: wrote $png"
}

# Draw each plot from its table
proc plots::make {name tables folder} {
    switch -- $name {
        law_error {
            set table [file join $tables law_error.md]
            set rows [plots::read_table $table {iin_na tt_pct slow_cold_pct fast_hot_pct}]
            plots::draw $name $table "set xlabel \"Iin (nA)\"\nset ylabel \"error after gain normalisation (%)\"\nset yrange \[-6:6\]" \
                [plots::by_column $rows {tt slow_cold fast_hot}] {5 "limit 5%" -5 ""} $folder
        }
        supply_current {
            set table [file join $tables supply_current.md]
            set rows [plots::read_table $table {vdd_v temp_c ivdda_ua}]
            plots::draw $name $table "set xlabel \"vdda (V)\"\nset ylabel \"vdda current (uA)\"\nset yrange \[0:1.4\]" \
                [plots::by_group $rows "%g C"] {1.2 "limit 1.2 uA"} $folder
        }
        energy_amplitude {
            set table [file join $tables energy_amplitude.md]
            set rows [plots::read_table $table {amplitude_mv transistors_na model_na}]
            plots::draw $name $table "set xlabel \"input amplitude (mV peak)\"\nset ylabel \"energy (nA)\"\nset logscale xy" \
                [plots::by_column $rows {transistors model}] {} $folder
        }
        threshold_trim {
            set table [file join $tables threshold_trim.md]
            set rows [plots::read_table $table {code tt_mv slow_cold_mv fast_hot_mv}]
            plots::draw $name $table "set xlabel \"trim code\"\nset ylabel \"rising threshold at the input (mV peak)\"\nset xtics 1" \
                [plots::by_column $rows {tt slow_cold fast_hot}] {3.5 "window 3.5 to 4.8 mV" 4.8 ""} $folder
        }
        default {
            error "no plot named $name"
        }
    }
}

proc plots::main {arguments} {
    variable root
    set names {law_error supply_current energy_amplitude threshold_trim}
    set tables [file join $root doc records]
    set folder [file join $root doc]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --tables {set tables [file normalize $value]}
            --out {set folder [file normalize $value]}
            --only {set names $value}
            default {
                puts stderr "usage: tclsh scripts/datasheet_plots.tcl \[--tables DIR\] \[--out DIR\] \[--only \"PLOT ...\"\]"
                return 2
            }
        }
    }
    if {[auto_execok gnuplot] eq ""} {
        puts stderr "datasheet_plots: gnuplot is missing (make datasheet_plots installs gnuplot-nox)"
        return 1
    }
    foreach name $names {
        puts "datasheet_plots: $name"
        if {[catch {plots::make $name $tables $folder} message]} {
            puts stderr "datasheet_plots: $name: $message"
            return 1
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [plots::main $argv]
}
