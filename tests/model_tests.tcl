# Model fit and model tests, sourced by tests/run.tcl

source [file join $root scripts model_fit.tcl]
set model_cases [file join $cases model]

# Check the rectifier fit
check "fit: dead band ratio is 1 with no band, 0 at the peak, and matches a sum at half" {
    near "no band" [fit::dead_band_ratio 0] 1.0 1e-12
    same "at the peak" [fit::dead_band_ratio 1.0] 0.0
    set sum 0.0
    set count 100000
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {abs(sin(2 * 3.14159265358979 * ($index + 0.5) / $count)) - 0.5}]
        if {$value > 0} {
            set sum [expr {$sum + $value * $value}]
        }
    }
    near "half" [fit::dead_band_ratio 0.5] [expr {$sum / $count / 0.5}] 1e-6
}

check "fit: rectifier recovers gain and dead band" {
    set gain 0.9
    set dead 1.5e-9
    set low [expr {$gain * $gain * [fit::dead_band_ratio [expr {$dead / 12e-9}]]}]
    set high [expr {$gain * $gain * [fit::dead_band_ratio [expr {$dead / 30e-9}]]}]
    lassign [fit::rectifier 12e-9 $low 30e-9 $high] fitted_gain fitted_dead
    near gain $fitted_gain $gain 1e-9
    near "dead band" $fitted_dead $dead 1e-15
}

check "fit: rectifier with the low ratio above the high one has no dead band" {
    lassign [fit::rectifier 12e-9 0.81 30e-9 0.64] gain dead
    near gain $gain [expr {pow(0.81 * 0.64, 0.25)}] 1e-12
    same "dead band" $dead 0.0
}

check "fit: rectifier refuses swapped peaks and garbled ratios" {
    raises {fit::rectifier 30e-9 0.7 12e-9 0.8} "*not above*"
    raises {fit::rectifier 12e-9 abc 30e-9 0.8} "*must be a number*"
}

# Check the slope, error and worst figure
check "fit: slope is relative to the nominal and keeps its sign in both orders" {
    near rising [fit::slope 0.9 1.1 1.08 1.32 1.0] [expr {0.2 / 0.24}] 1e-12
    near falling [fit::slope 1.1 0.9 1.08 1.32 1.0] [expr {-0.2 / 0.24}] 1e-12
    near "half nominal" [fit::slope 0.9 1.1 0 70 2.0] [expr {0.2 / 70 / 2}] 1e-12
    raises {fit::slope 0.9 1.1 1.32 1.08 1.0} "*do not rise"
    raises {fit::slope 0.9 1.1 1.08 1.32 0} "*zero"
}

check "fit: error in percent of the transistors' figure" {
    near "model high" [fit::error_pct 11e-9 10e-9] 10.0 1e-9
    near "model low" [fit::error_pct 9e-9 10e-9] 10.0 1e-9
    near "against 20" [fit::error_pct 10e-9 20e-9] 50.0 1e-9
    raises {fit::error_pct 10e-9 0} "*must be positive*"
    raises {fit::error_pct failed 10e-9} "*must be a number*"
}

check "fit: worst picks the larger or smaller figure in both orders" {
    same "max up" [fit::worst {3.2 7.5} max] 7.5
    same "max down" [fit::worst {7.5 3.2} max] 7.5
    same "min up" [fit::worst {3.2 7.5} min] 3.2
    same "min down" [fit::worst {7.5 3.2} min] 3.2
    raises {fit::worst {} max} "no figures*"
    raises {fit::worst {3.2 x} max} "*must be a number*"
}

# Run the model's bench on a case's parameters and return its output, or raise its failure
proc run_model_case {case arguments {temp 27}} {
    global root scratch model_cases
    set folder [file join $scratch model_$temp]
    file mkdir $folder
    set image [file join $folder model_tb.vvp]
    if {![file exists $image]} {
        exec iverilog -g2012 -Wall -P model_tb.TEMPERATURE=$temp.0 -s model_tb -o $image \
            [file join $root benches model model_tb.sv] \
            [file join $root model rubberwake_model.sv] \
            [file join $root model rubberwake_tank.sv] \
            [file join $root rtl correlator.sv]
    }
    file copy -force [file join $model_cases $case] [file join $folder params.txt]
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    cd $here
    if {$status || [regexp {FATAL} $output]} {
        error "model run failed: $output"
    }
    return $output
}

proc model_figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Check the model against closed forms of its equations
check "model: 10 mV through a linear chain gives 1 nA + (30 nA)^2 / 2 / 10 nA" {
    set output [run_model_case params_linear.txt {+mode=steady +vdd=1.2 +trim=4 +amplitude_mv=10}]
    near energy [model_figure $output energy_a] 46e-9 0.46e-9
}

check "model: a 6 nA dead band takes the closed-form share of the mean square" {
    set output [run_model_case params_dead_band.txt {+mode=steady +vdd=1.2 +trim=4 +amplitude_mv=10}]
    set expected [expr {1e-9 + 45e-9 * [fit::dead_band_ratio 0.2]}]
    near energy [model_figure $output energy_a] $expected [expr {0.01 * $expected}]
}

check "model: the dead band's supply slope widens it at 1.32 V and narrows it at 1.08 V" {
    set high [model_figure [run_model_case params_dead_supply.txt {+mode=steady +vdd=1.32 +trim=4 +amplitude_mv=10}] energy_a]
    set low [model_figure [run_model_case params_dead_supply.txt {+mode=steady +vdd=1.08 +trim=4 +amplitude_mv=10}] energy_a]
    set expected_high [expr {1e-9 + 45e-9 * [fit::dead_band_ratio [expr {7.2 / 30}]]}]
    set expected_low [expr {1e-9 + 45e-9 * [fit::dead_band_ratio [expr {4.8 / 30}]]}]
    near "at 1.32 V" $high $expected_high [expr {0.01 * $expected_high}]
    near "at 1.08 V" $low $expected_low [expr {0.01 * $expected_low}]
}

check "model: the pair's supply slope raises the energy at 1.32 V and lowers it at 1.08 V" {
    set high [model_figure [run_model_case params_supply.txt {+mode=steady +vdd=1.32 +trim=4 +amplitude_mv=10}] energy_a]
    set low [model_figure [run_model_case params_supply.txt {+mode=steady +vdd=1.08 +trim=4 +amplitude_mv=10}] energy_a]
    near "at 1.32 V" $high [expr {1e-9 + 45e-9 * 1.24 * 1.24}] 0.7e-9
    near "at 1.08 V" $low [expr {1e-9 + 45e-9 * 0.76 * 0.76}] 0.3e-9
}

check "model: code 4 (8 nA) trips at sqrt(7 nA x 20 nA) / 3 uA/V" {
    set output [run_model_case params_linear.txt {+mode=ramp +vdd=1.2 +trim=4}]
    near threshold [model_figure $output threshold_mv] [expr {sqrt(7e-9 * 20e-9) / 3e-6 * 1e3}] 0.03
}

check "model: a compressing pair gives the mean square of its interpolated transfer" {
    set output [run_model_case params_compressed.txt {+mode=steady +vdd=1.2 +trim=4 +amplitude_mv=10}]
    set sum 0.0
    set count 20000
    for {set index 0} {$index < $count} {incr index} {
        set tank [expr {0.010 * sin(2 * 3.14159265358979 * ($index + 0.5) / $count)}]
        set magnitude [expr {abs($tank)}]
        set gain [expr {3.4e-6 + ($magnitude - 0.004) * (3.2e-6 - 3.4e-6) / 0.006}]
        set sum [expr {$sum + pow($tank * $gain, 2)}]
    }
    set expected [expr {1e-9 + $sum / $count / 10e-9}]
    near energy [model_figure $output energy_a] $expected [expr {0.01 * $expected}]
}

check "model: each rectifier half stops at its own bound" {
    set output [run_model_case params_bound.txt {+mode=steady +vdd=1.2 +trim=4 +amplitude_mv=10}]
    set sum 0.0
    set count 20000
    for {set index 0} {$index < $count} {incr index} {
        set current [expr {30e-9 * sin(2 * 3.14159265358979 * ($index + 0.5) / $count)}]
        set bound [expr {$current > 0 ? 20e-9 : 25e-9}]
        set sum [expr {$sum + pow(min(abs($current), $bound), 2)}]
    }
    set expected [expr {1e-9 + $sum / $count / 10e-9}]
    near energy [model_figure $output energy_a] $expected [expr {0.01 * $expected}]
}

check "model: a missing parameter stops the run" {
    raises {run_model_case params_missing.txt {+mode=steady +vdd=1.2 +trim=4 +amplitude_mv=10}} "*no parameter standing_a*"
}

check "model: a garbled parameter line stops the run" {
    raises {run_model_case params_garbled.txt {+mode=steady +vdd=1.2 +trim=4 +amplitude_mv=10}} "*not a name and a number*"
}
