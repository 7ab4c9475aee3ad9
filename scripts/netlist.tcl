#!/usr/bin/env tclsh
# Netlist the leaf cells

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build xschem]
file mkdir $out

# Make the xschem home folder, without which some batch runs exit with no netlist
set home [expr {[info exists env(HOME)] && $env(HOME) ne "" ? $env(HOME) : "/tmp"}]
file mkdir [file join $home .xschem]

set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
# Netlist the cells named on the command line, or every cell
if {[llength $argv] > 0} {
    set cells {}
    foreach name $argv {
        set schematic [file join $root xschem $name.sch]
        if {![file exists $schematic]} {
            puts stderr "netlist: no schematic $schematic"
            exit 1
        }
        lappend cells $schematic
    }
} else {
    set cells [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]]
}
if {[llength $cells] == 0} {
    puts stderr "netlist: no schematics in xschem/"
    exit 1
}

set failed 0
foreach schematic $cells {
    set cell [file rootname [file tail $schematic]]
    set netlist [file join $out $cell.spice]
    file delete -force $netlist
    puts "netlist: $cell"
    if {[catch {exec xschem -n -s -q -x --tcl {set undo_type memory} --rcfile $rcfile \
                    -o $out -N $cell.spice $schematic 2>@1} message]} {
        puts stderr $message
    }
    if {![file exists $netlist]} {
        puts stderr "netlist: $cell gave no netlist"
        incr failed
        continue
    }

    # Restore the top cell's subckt lines, which xschem comments out, so the file can be included
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regsub -line {^\*\*\.subckt } $text {.subckt } text]} {
        puts stderr "netlist: $cell gave no subcircuit"
        incr failed
        continue
    }
    regsub -line {^\*\*\.ends} $text {.ends} text
    regsub -line {^\.end$} $text {} text
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle
}
exit [expr {$failed > 0}]
