#!/usr/bin/env tclsh
# Model fit and agreement

source [file join [file dirname [info script]] bench_lib.tcl]
source [file join [file dirname [info script]] trim_search.tcl]
source [file join [file dirname [info script]] model_fit.tcl]
set root $bench::root

lassign [bench::setup] header netlist
set folder $bench::folder
set corner [bench::need_env SIGNOFF_CORNER]
set corner_vdd [bench::need_env SIGNOFF_VDD]
set corner_temp [bench::need_env SIGNOFF_TEMP]

# Supply and temperature of the drift runs, one step each way from 1.2 V and 27 C
set drift_conditions {
    low_supply  1.08 27
    high_supply 1.32 27
    cold        1.2  0
    hot         1.2  70
}
set nominal_vdd 1.2
set nominal_temp 27

# Block decks: the nominal runs take every level, the others one level of each block. The pair
# cells hold the rectifier and its mirrors too, because the rectifier's delivered mean square
# depends on the pair that drives it. The squarer runs second, on the rectifier's fitted shape.
set nominal_pairs {pair {xpair4 4m xpair10 10m xpair100 100m}}
set nominal_squarers {square {xsquare5 5n xsquare12 12n xsquare30 30n}}
set drift_pairs {pair {xpair4 4m xpair10 10m}}
set drift_squarers {square {xsquare12 12n}}
set jobs 3
set step 50n

# Design values that no block run gives: the filter's capacitor (CF, 36 um square of cap_cmim,
# with its wire load) and its slope factor, the pair's gain against its tail (Itail^0.68,
# front-end notes), and the supply below which the model holds det low
set design {
    filter_capacitance_f 1.95e-12
    filter_slope 1.3
    pair_tail_exponent 0.68
    supply_floor_v 0.9
}
set threshold_drift_code 4

# Write a deck from its template into the run folder
proc write_deck {template name replacements {assignments {}}} {
    return [bench::write_deck [file join $::root benches model $template] $name $replacements $assignments]
}

# Write the block deck with the listed instances at one supply and temperature
proc write_blocks {name vdd temp cells step} {
    set instances {}
    set saves {}
    set measures {}
    foreach {kind members} $cells {
        foreach {instance level} $members {
            switch -- $kind {
                pair {
                    lappend instances "$instance vdda pair_cell amplitude=$level"
                    lappend saves ".save v($instance.lcp) v($instance.lcn) i(v.$instance.vi1) i(v.$instance.vi2)" \
                        ".save i(v.$instance.vout) i(v.$instance.vout2)"
                    lappend measures \
                        "let tank = v($instance.lcp) - v($instance.lcn)" \
                        "let difference = i(v.$instance.vi1) - i(v.$instance.vi2)" \
                        "meas tran tank_high max tank from=320u to=400u" \
                        "meas tran tank_low min tank from=320u to=400u" \
                        "meas tran difference_high max difference from=320u to=400u" \
                        "meas tran difference_low min difference from=320u to=400u" \
                        "let tank_peak_v = (tank_high - tank_low) / 2" \
                        "let pair_peak_a = (difference_high - difference_low) / 2" \
                        "echo \"tank_peak_v_$instance = \$&tank_peak_v\"" \
                        "echo \"pair_peak_a_$instance = \$&pair_peak_a\"" \
                        "let sourced = i(v.$instance.vout) * (difference gt 0)" \
                        "let sunk = i(v.$instance.vout) * (difference lt 0)" \
                        "meas tran bound_plus max sourced from=320u to=400u" \
                        "meas tran bound_minus max sunk from=320u to=400u" \
                        "echo \"bound_plus_a_$instance = \$&bound_plus\"" \
                        "echo \"bound_minus_a_$instance = \$&bound_minus\"" \
                        "let product = i(v.$instance.vout) * i(v.$instance.vout2)" \
                        "meas tran mean_square avg product from=320u to=400u" \
                        "echo \"mean_square_$instance = \$&mean_square\""
                }
                square {
                    lappend instances [format "%s vdda square_cell peak=%s gain=%.6g dead=%.6g" \
                        $instance $level $::rect_gain $::rect_dead]
                    lappend saves ".save i(v.$instance.vsense) i(v.$instance.vsense2) i(v.$instance.vam)"
                    lappend measures \
                        "let product = i(v.$instance.vsense) * i(v.$instance.vsense2) / 10n" \
                        "meas tran ideal avg product from=320u to=400u" \
                        "meas tran delivered avg i(v.$instance.vam) from=320u to=400u" \
                        "let gain = -delivered / ideal" \
                        "echo \"square_gain_$instance = \$&gain\""
                }
                default {
                    bench::fail "unknown block kind $kind"
                }
            }
        }
    }
    return [write_deck blocks.sp blocks_$name.sp [list @HEADER@ $::header @NETLIST@ $::netlist \
        @TEMP@ $temp @VDD@ $vdd @STEP@ $step @INSTANCES@ [join $instances \n] @SAVES@ [join $saves \n] \
        @MEASURES@ [join $measures \n]]]
}

# Read the block figures that the fit needs
proc block_figures {text cells} {
    set figures [dict create]
    foreach name {iref_a standing_a} {
        dict set figures $name [bench::figure $text $name]
    }
    foreach {kind members} $cells {
        foreach {instance level} $members {
            switch -- $kind {
                pair {
                    dict set figures tank_$instance [bench::figure $text tank_peak_v_$instance]
                    set peak [bench::figure $text pair_peak_a_$instance]
                    dict set figures pair_$instance $peak
                    dict set figures bound_plus_$instance [bench::figure $text bound_plus_a_$instance]
                    dict set figures bound_minus_$instance [bench::figure $text bound_minus_a_$instance]
                    dict set figures ratio_$instance \
                        [expr {[bench::figure $text mean_square_$instance] / ($peak * $peak / 2)}]
                }
                square {
                    dict set figures gain_$instance [bench::figure $text square_gain_$instance]
                }
            }
        }
    }
    return $figures
}

# Write the threshold deck for the listed codes on a ramp from 0 to 12 nA
proc write_thresholds {name vdd temp codes} {
    return [write_deck thresholds.sp thresholds_$name.sp \
        [list @HEADER@ $::header @NETLIST@ $::netlist @ROOT@ $::root @TEMP@ $temp @VDD@ $vdd @CODES@ [join $codes]]]
}

# Write the transistor front end's deck at a steady carrier, at the corner's supply and temperature
proc write_energy {amplitude} {
    set text [bench::corner_text [bench::read_text [file join $::root benches energy_amplitude.sp]] \
        [file join $::root benches] $::header $::netlist]
    if {[catch {set text [bench::set_params $text [list amplitude $amplitude]]} message]} {
        bench::fail "energy_amplitude.sp: $message"
    }
    set deck [file join $::folder energy_${amplitude}.sp]
    bench::write_text $deck $text
    return $deck
}

# Simulate the front end, and the pair and rectifier, the comparator and the bias at each condition
set decks [list [write_energy 5m] [write_energy 10m] \
    [write_blocks nominal_pairs $nominal_vdd $nominal_temp $nominal_pairs $step] \
    [write_thresholds nominal $nominal_vdd $nominal_temp {0 1 2 3 4 5 6 7}]]
foreach {name vdd temp} $drift_conditions {
    lappend decks [write_blocks ${name}_pairs $vdd $temp $drift_pairs $step] \
        [write_thresholds $name $vdd $temp [list $threshold_drift_code]]
}
set logs [bench::simulate_all $decks $jobs]

set energy_logs [lrange $logs 0 1]
set blocks [dict create nominal [block_figures [lindex $logs 2] $nominal_pairs]]
set thresholds [dict create nominal [lmap code {0 1 2 3 4 5 6 7} {bench::figure [lindex $logs 3] threshold_$code}]]
set index 4
foreach {name vdd temp} $drift_conditions {
    dict set blocks $name [block_figures [lindex $logs $index] $drift_pairs]
    dict set thresholds $name [list [bench::figure [lindex $logs [expr {$index + 1}]] threshold_$threshold_drift_code]]
    incr index 2
}

# Fit the rectifier's gain and dead band behind the pair at 4 and 10 mV
proc figure_at {condition name} {
    return [dict get $::blocks $condition $name]
}
proc rect_fit_at {condition} {
    return [fit::rectifier [figure_at $condition pair_xpair4] [figure_at $condition ratio_xpair4] \
        [figure_at $condition pair_xpair10] [figure_at $condition ratio_xpair10]]
}
proc rect_gain_at {condition} {
    return [lindex [rect_fit_at $condition] 0]
}
proc rect_dead_at {condition} {
    return [lindex [rect_fit_at $condition] 1]
}
proc pair_gain_at {condition} {
    return [expr {[figure_at $condition pair_xpair10] / [figure_at $condition tank_xpair10]}]
}
proc threshold_at {condition} {
    if {$condition eq "nominal"} {
        return [lindex [dict get $::thresholds nominal] $::threshold_drift_code]
    }
    return [lindex [dict get $::thresholds $condition] 0]
}

if {[catch {
    lassign [rect_fit_at nominal] rect_gain rect_dead
} message]} {
    bench::fail "rectifier fit: $message"
}

# Simulate the squarer on the rectifier's output shape at each condition
set decks [list [write_blocks nominal_squarers $nominal_vdd $nominal_temp $nominal_squarers $step]]
foreach {name vdd temp} $drift_conditions {
    lappend decks [write_blocks ${name}_squarers $vdd $temp $drift_squarers $step]
}
set logs [bench::simulate_all $decks $jobs]
dict set blocks nominal [dict merge [dict get $blocks nominal] [block_figures [lindex $logs 0] $nominal_squarers]]
set index 1
foreach {name vdd temp} $drift_conditions {
    dict set blocks $name [dict merge [dict get $blocks $name] [block_figures [lindex $logs $index] $drift_squarers]]
    incr index
}

# Fit each block at the trim conditions
if {[catch {
    # Scale the model's tank input as the receiver loads the bench's tank
    set loading [expr {[figure_at nominal tank_xpair10] / 0.010}]

    # Take each drift as a relative slope over supply at 27 C and over temperature at 1.2 V
    set drifts [dict create]
    foreach {parameter getter} {
        pair_gain pair_gain_at
        rect_gain rect_gain_at
        square_gain {apply {{condition} {figure_at $condition gain_xsquare12}}}
        iref {apply {{condition} {figure_at $condition iref_a}}}
        standing {apply {{condition} {figure_at $condition standing_a}}}
        threshold threshold_at
    } {
        set nominal [{*}$getter nominal]
        dict set drifts ${parameter}_per_v [fit::slope [{*}$getter low_supply] [{*}$getter high_supply] 1.08 1.32 $nominal]
        dict set drifts ${parameter}_per_c [fit::slope [{*}$getter cold] [{*}$getter hot] 0 70 $nominal]
    }

    # Take the dead band's drift in amperes, since it may be zero at 1.2 V and 27 C
    dict set drifts rect_dead_a_per_v [fit::slope [rect_dead_at low_supply] [rect_dead_at high_supply] 1.08 1.32 1]
    dict set drifts rect_dead_a_per_c [fit::slope [rect_dead_at cold] [rect_dead_at hot] 0 70 1]
} message]} {
    bench::fail "fit: $message"
}

# Write the parameters for this corner
set lines [list "# rubberwake_model parameters for corner $corner, process $::env(SIGNOFF_PROCESS)" \
    "# Generated by scripts/model_bench.tcl from block runs at 1.2 V and 27 C, with slopes from 1.08 and 1.32 V and 0 and 70 C" \
    "# Do not edit: make model_params writes the committed copies"]
set nominal_thresholds [dict get $thresholds nominal]
set values [dict create]
foreach level {4 10 100} {
    dict set values pair_tank_${level}mv_v [figure_at nominal tank_xpair$level]
    dict set values pair_current_${level}mv_a [figure_at nominal pair_xpair$level]
}
set values [dict merge $values [dict create \
    rect_gain $rect_gain \
    rect_dead_a $rect_dead \
    rect_bound_plus_a [figure_at nominal bound_plus_xpair100] \
    rect_bound_minus_a [figure_at nominal bound_minus_xpair100] \
    square_gain_0 [figure_at nominal gain_xsquare5] \
    square_gain_1 [figure_at nominal gain_xsquare12] \
    square_gain_2 [figure_at nominal gain_xsquare30] \
    iref_a [figure_at nominal iref_a] \
    standing_a [figure_at nominal standing_a]]]
foreach index {0 1 2} peak {5e-9 12e-9 30e-9} {
    dict set values square_peak_${index}_a [expr {$rect_gain * ($peak - $rect_dead)}]
}
for {set code 0} {$code < $trim::codes} {incr code} {
    dict set values threshold_${code}_a [lindex $nominal_thresholds $code]
}
set values [dict merge $values $drifts $design [dict create tank_loading $loading]]
dict for {name value} $values {
    lappend lines [format "%-22s %.6g" $name $value]
}
set parameter_file [file join $folder params.txt]
bench::write_text $parameter_file "[join $lines \n]\n"
puts "model_bench: parameters in $parameter_file"

# Compile the model's bench at one temperature
proc compile_model {temp} {
    set image [file join $::folder model_tb_$temp.vvp]
    if {![file exists $image]} {
        set sources [list [file join $::root benches model model_tb.sv] \
            [file join $::root model rubberwake_model.sv] \
            [file join $::root model rubberwake_tank.sv] \
            [file join $::root rtl correlator.sv]]
        if {[catch {exec iverilog -g2012 -Wall -P model_tb.TEMPERATURE=$temp.0 -s model_tb \
                -o $image {*}$sources 2>@1} log] || [regexp -nocase {warning} $log]} {
            bench::fail "iverilog: $log"
        }
    }
    return $image
}

# Run the model once and return its output
proc run_model {temp vdd arguments} {
    set image [compile_model $temp]
    puts "model_bench: model at $vdd V, $temp C: $arguments"
    cd $::folder
    if {[catch {exec vvp -n $image +vdd=$vdd +loading=$::loading {*}$arguments 2>@1} output]} {
        bench::fail "model run at $vdd V, $temp C failed: $output"
    }
    return $output
}

# Trim the model at 1.2 V and 27 C, as production trims the receiver
set energy4 [bench::figure [run_model $nominal_temp $nominal_vdd {+mode=steady +amplitude_mv=4 +trim=0}] energy_a]
if {[catch {set code [trim::nearest $energy4 $nominal_thresholds]} message]} {
    bench::fail "trim search: $message"
}
puts "trim_code = $code"
puts [format "energy_model_4mv_na = %.5g" [expr {$energy4 * 1e9}]]
bench::write_text $parameter_file "[join $lines \n]\n[format {%-22s %d} trim_code $code]\n"

# Compare the model with the transistors at 5 and 10 mV
set errors {}
foreach amplitude {5 10} text $energy_logs {
    set model [bench::figure [run_model $corner_temp $corner_vdd \
        [list +mode=steady +amplitude_mv=$amplitude +trim=$code]] energy_a]
    set transistors [expr {[bench::figure $text energy_na] * 1e-9}]
    puts [format "energy_settle_%smv_pct = %.4f" $amplitude [bench::figure $text settle_pct]]
    set error [fit::error_pct $model $transistors]
    lappend errors $error
    puts [format "energy_model_%smv_na = %.5g" $amplitude [expr {$model * 1e9}]]
    puts [format "energy_transistors_%smv_na = %.5g" $amplitude [expr {$transistors * 1e9}]]
    puts [format "energy_error_%smv_pct = %.3f" $amplitude $error]
}
puts [format "energy_error_pct = %.3f" [fit::worst $errors max]]

# Hold the trim and read the model's threshold at the corners of supply and temperature
set held {}
foreach {vdd temp} {1.2 27 1.08 0 1.08 70 1.32 0 1.32 70} {
    set threshold [bench::figure [run_model $temp $vdd [list +mode=ramp +trim=$code]] threshold_mv]
    puts [format "threshold_mv_%sv_%sc = %.4f" [string map {. p} $vdd] $temp $threshold]
    lappend held $threshold
}
puts [format "threshold_min_mv = %.4f" [fit::worst $held min]]
puts [format "threshold_max_mv = %.4f" [fit::worst $held max]]

# Print the fit
puts [format "tank_loading = %.5f" $loading]
foreach level {4 10 100} {
    puts [format "pair_gain_%smv_na_per_mv = %.5g" $level \
        [expr {[figure_at nominal pair_xpair$level] / [figure_at nominal tank_xpair$level] * 1e6}]]
}
puts [format "rect_gain = %.5g" $rect_gain]
puts [format "rect_dead_na = %.5g" [expr {$rect_dead * 1e9}]]
puts [format "rect_bound_plus_na = %.5g" [expr {[figure_at nominal bound_plus_xpair100] * 1e9}]]
puts [format "rect_bound_minus_na = %.5g" [expr {[figure_at nominal bound_minus_xpair100] * 1e9}]]
foreach level {5 12 30} {
    puts [format "square_gain_%sn = %.5g" $level [figure_at nominal gain_xsquare$level]]
}
for {set code 0} {$code < $trim::codes} {incr code} {
    puts [format "threshold_%s_na = %.5g" $code [expr {[lindex $nominal_thresholds $code] * 1e9}]]
}
