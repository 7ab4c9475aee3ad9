#!/usr/bin/env tclsh
# Model records

source [file join [file dirname [info script]] records_lib.tcl]
set root $records::root
set out [file join $root build records model]
set corners {tt slow_cold fast_hot}
set command "make records_model"

# Read a committed parameter file's trim code and tank loading
proc parameter {corner name} {
    set path [file join $::root model params_$corner.txt]
    if {![file readable $path]} {
        records::fail "$path is missing; run make model_params first"
    }
    if {![regexp -line "^$name\\s+(\\S+)\\s*$" [records::read_text $path] -> value]
        || ![string is double -strict $value]} {
        records::fail "$path has no number for $name"
    }
    return $value
}

# Compile the model's bench once for each temperature
file mkdir $out
set images [dict create]
foreach temp {0 27 70} {
    set image [file join $out model_tb_$temp.vvp]
    if {[catch {exec iverilog -g2012 -Wall -P model_tb.TEMPERATURE=$temp.0 -s model_tb -o $image \
            [file join $root benches model model_tb.sv] [file join $root model rubberwake_model.sv] \
            [file join $root model rubberwake_tank.sv] [file join $root rtl correlator.sv] 2>@1} log]
        || [regexp -nocase {warning} $log]} {
        records::fail "iverilog: $log"
    }
    dict set images $temp $image
}

# Queue one model run in a folder of its own with its corner's parameters
set jobs {}
proc queue {label corner temp arguments} {
    set folder [file join $::out $label]
    file mkdir $folder
    file copy -force [file join $::root model params_$corner.txt] [file join $folder params.txt]
    set loading [parameter $corner tank_loading]
    lappend ::jobs [list $label $folder {} \
        [list vvp -n [dict get $::images $temp] +rubberwake_parameters=[file join $folder params.txt] \
            +loading=$loading {*}$arguments]]
}

# Run every queued job and return label -> output
proc run_queue {} {
    set results [records::run $::jobs]
    set ::jobs {}
    set outputs [dict create]
    dict for {label result} $results {
        lassign $result status text
        if {$status ne "ok"} {
            records::fail "$label failed (see [file join $::out $label run.log])"
        }
        dict set outputs $label $text
    }
    return $outputs
}

proc figure_of {outputs label name} {
    set value [records::figure [dict get $outputs $label] $name]
    if {$value eq ""} {
        records::fail "$label printed no $name"
    }
    return $value
}

proc write_table {name title intro header rows} {
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set lines [list "# $title" "" $intro "" \
        "Made by `$::command` on $date with the real-number model and the committed parameter files in `model/`." "" \
        "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    records::write_text [file join $::root doc records $name] "[join $lines \n]\n"
    records::say "wrote doc/records/$name"
}

# Threshold of each trim code at 1.2 V and 27 C
foreach corner $corners {
    for {set code 0} {$code < 8} {incr code} {
        queue trim_${corner}_$code $corner 27 [list +mode=ramp +vdd=1.2 +trim=$code \
            +ramp_low_mv=1 +ramp_high_mv=12]
    }
}
set outputs [run_queue]
set rows {}
for {set code 0} {$code < 8} {incr code} {
    lappend rows [list $code {*}[lmap corner $corners {figure_of $outputs trim_${corner}_$code threshold_mv}]]
}
write_table threshold_trim.md "Threshold against trim code" \
    "The input amplitude at which `det` first rises on a slow ramp, for each trim code at the corner's process, 1.2 V, 27 C and 50 nA of bias." \
    [list code {*}[lmap corner $corners {string cat $corner _mv}]] $rows

# Threshold of the trimmed code over supply, temperature and the bias current's limits
foreach corner $corners {
    set code [expr {int([parameter $corner trim_code])}]
    foreach ibias {45 50 55} {
        foreach temp {0 27 70} {
            foreach vdd {1.08 1.2 1.32} {
                queue held_${corner}_${ibias}_${temp}_$vdd $corner $temp [list +mode=ramp +vdd=$vdd \
                    +trim=$code +ibias=${ibias}e-9 +ramp_low_mv=1 +ramp_high_mv=12]
            }
        }
    }
}
set outputs [run_queue]
set rows {}
foreach corner $corners {
    set code [expr {int([parameter $corner trim_code])}]
    foreach ibias {45 50 55} {
        foreach temp {0 27 70} {
            lappend rows [list $corner $code $ibias $temp {*}[lmap vdd {1.08 1.2 1.32} {
                figure_of $outputs held_${corner}_${ibias}_${temp}_$vdd threshold_mv}]]
        }
    }
}
write_table threshold_conditions.md "Threshold over supply, temperature and bias current" \
    "The input amplitude in mV at which `det` first rises, with the trim code chosen at the corner's process, 1.2 V and 27 C and then held. The design window is 3.5 to 4.8 mV at 50 nA of bias." \
    {corner code ibias_na temp_c 1.08_v 1.2_v 1.32_v} $rows

# Wake probability and latency against amplitude, eight start phases against the clock
set amplitudes {1 2 3 3.5 4 4.5 5 7 10 20 50 100}
set phases {0 3.8 7.6 11.4 15.3 19.1 22.9 26.7}
foreach corner $corners {
    set code [expr {int([parameter $corner trim_code])}]
    foreach amplitude $amplitudes {
        foreach phase $phases {
            queue frame_${corner}_${amplitude}_$phase $corner 27 [list +mode=frame +vdd=1.2 +trim=$code \
                +amplitude_mv=$amplitude +phase_us=$phase]
        }
    }
}
set outputs [run_queue]
set rows {}
foreach amplitude $amplitudes {
    set row [list $amplitude]
    foreach corner $corners {
        set woke 0
        set latencies {}
        foreach phase $phases {
            set label frame_${corner}_${amplitude}_$phase
            if {[figure_of $outputs $label wakes] > 0} {
                incr woke
                lappend latencies [figure_of $outputs $label latency_us]
            }
        }
        lappend row [format %.2f [expr {double($woke) / [llength $phases]}]]
        lappend row [expr {$woke ? [format "%.0f to %.0f" [tcl::mathfunc::min {*}$latencies] \
            [tcl::mathfunc::max {*}$latencies]] : "none"}]
    }
    lappend rows $row
}
set header {amplitude_mv}
foreach corner $corners {
    lappend header ${corner}_wake ${corner}_latency_us
}
write_table wake_amplitude.md "Wake probability and latency against amplitude" \
    "The code 0x35 at 4 kbit/s, sent at eight start phases against the 32.768 kHz clock, at 1.2 V and 27 C with each corner's trimmed code. The probability is the share of the eight frames that raised `wake` once. The latency runs from the end of the last bit to the rising edge of `wake`. The model's rectifier halves stop at their bounds, but the model has no offset servo, so it does not show the transistor receiver's failures at strong fields (doc/records/strong_field.md)." \
    $header $rows

# Energy against amplitude at tt, transistors through signoff sim and the model at the same tank amplitudes
set energy_amplitudes {2 3 4 5 7 10 15 20 30}
records::say "signoff sim energy_amplitude at tt"
cd $root
catch {exec signoff sim signoff/rubberwake.toml energy_amplitude --corner tt \
    --at amplitude=[join [lmap amplitude $energy_amplitudes {string cat $amplitude m}] ,] 2>@1} output
set transistors [dict create]
foreach amplitude $energy_amplitudes {
    set log [file join $root build signoff rubberwake.sim.energy_amplitude spec energy_amplitude \
        tt_amplitude_${amplitude}m run.log]
    if {![file readable $log]} {
        records::fail "no run at $amplitude mV ($log):\n$output"
    }
    set value [records::figure [records::read_text $log] energy_na]
    if {$value eq ""} {
        records::fail "the run at $amplitude mV printed no energy_na (see $log)"
    }
    dict set transistors $amplitude $value
}
set code [expr {int([parameter tt trim_code])}]
foreach amplitude $energy_amplitudes {
    queue energy_$amplitude tt 27 [list +mode=steady +vdd=1.2 +trim=$code +amplitude_mv=$amplitude]
}
set outputs [run_queue]
set rows {}
foreach amplitude $energy_amplitudes {
    lappend rows [list $amplitude [dict get $transistors $amplitude] \
        [format %.4g [expr {[figure_of $outputs energy_$amplitude energy_a] * 1e9}]]]
}
write_table energy_amplitude.md "Energy against input amplitude" \
    "The filtered energy at the comparator's input for a steady carrier at tt, 1.2 V and 27 C, from the transistor front end (`benches/energy_amplitude.sp` through `signoff sim`, the squarer and rect_mirror extracted and every other cell from its schematic) and from the model with `model/params_tt.txt`." \
    {amplitude_mv transistors_na model_na} $rows
