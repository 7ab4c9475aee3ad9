#!/usr/bin/env tclsh
# Model parameters of every corner

source [file join [file dirname [info script]] records_lib.tcl]
set root $records::root
set corners {tt slow_cold fast_hot}
set shown {
    trim_code energy_error_pct energy_model_5mv_na energy_transistors_5mv_na
    energy_model_10mv_na energy_transistors_10mv_na threshold_min_mv threshold_max_mv
    tank_loading pair_gain_4mv_na_per_mv pair_gain_10mv_na_per_mv pair_gain_100mv_na_per_mv rect_gain rect_dead_na square_gain_12n
    threshold_0_na threshold_4_na threshold_7_na
}

# Run the model bench at each corner and keep its parameter file
set columns {}
foreach corner $corners {
    records::say "signoff sim model at $corner"
    cd $root
    # signoff sim exits non-zero when a row misses at this corner, so the bench's own outputs decide
    catch {exec signoff sim signoff/rubberwake.toml model --corner $corner 2>@1} output
    if {[regexp {exited with|not measured} $output]} {
        records::fail "the model bench failed at $corner:\n$output"
    }
    set run [file join $root build signoff rubberwake.sim.model spec model $corner]
    set source [file join $run params.txt]
    if {![file readable $source]} {
        records::fail "no parameter file at $source"
    }
    set text [records::read_text $source]
    if {![regexp -line {^trim_code\s+\d+$} $text]} {
        records::fail "$source has no trim_code"
    }
    records::write_text [file join $root model params_$corner.txt] $text
    records::say "wrote model/params_$corner.txt"

    # Keep the bench's figures for the table, from its own log
    set output [records::read_text [file join $run command.log]]
    set values {}
    foreach name $shown {
        set value [records::figure $output $name]
        if {$value eq ""} {
            records::fail "the model bench printed no $name at $corner"
        }
        lappend values $value
    }
    lappend columns $values
}

# Write the table of the fit, one row a figure
set rows {}
for {set index 0} {$index < [llength $shown]} {incr index} {
    lappend rows [list [lindex $shown $index] {*}[lmap column $columns {lindex $column $index}]]
}
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set lines [list "# Model fit" "" \
    "The model bench fits the real-number model to block runs at each corner's process, 1.2 V and 27 C, and compares it with the transistor front end at a steady 5 mV and 10 mV carrier at the corner's supply and temperature. The squarer and rect_mirror are simulated from their extracted layouts and every other cell from its schematic, as in CI. The thresholds in mV are the model's, trimmed at 1.2 V and 27 C and held over 1.08 to 1.32 V and 0 to 70 C." "" \
    "Made by `make model_params` on $date, which also writes `model/params_CORNER.txt`." "" \
    "| figure | [join $corners { | }] |" "|[string repeat {---|} [expr {[llength $corners] + 1}]]"]
foreach row $rows {
    lappend lines "| [join $row { | }] |"
}
records::write_text [file join $root doc records model_fit.md] "[join $lines \n]\n"
records::say "wrote doc/records/model_fit.md"
