#!/usr/bin/env tclsh
# Noise estimate

source [file join [file dirname [info script]] records_lib.tcl]
source [file join [file dirname [info script]] noise_estimate.tcl]
set root $records::root
set out [file join $root build records noise]
file delete -force $out

set carrier 125e3
set tank_bandwidth 6.25e3

# List the corners as process, temperature, supply and passives
set corners {
    {tt tt 27 1.2 typ}
    {slow_cold ss 0 1.08 wcs}
    {fast_hot ff 70 1.32 bcs}
}
set jobs {}
foreach corner $corners {
    lassign $corner where process temp vdd passives
    foreach deck {noise_resistor noise_frontend} {
        set folder [file join $out $where $deck]
        file mkdir $folder
        set header [records::header [file join $folder header.spice] $process $temp $vdd $passives 1]
        set netlist [records::netlist [file join $folder cells.spice]]
        records::corner_deck [file join $root benches $deck.sp] $folder $header $netlist
        lappend jobs [list $where/$deck $folder {} [list sh -c "cd [records::quote $folder] && ngspice -b run.sp"]]
    }
}
set results [records::run $jobs]

proc need {label names} {
    lassign [dict get $::results $label] status text
    if {$status ne "ok"} {
        records::fail "$label failed (see [file join $::out $label run.log])"
    }
    set values [records::figures $text $names]
    foreach name $names value $values {
        if {$value eq "missing"} {
            records::fail "$label printed no $name"
        }
    }
    return $values
}

set rows {}
set fallback {}
foreach corner $corners {
    set where [lindex $corner 0]

    # Check that both poly resistors give 4kTR
    lassign [need $where/noise_resistor {rppd_noise_ratio rhigh_noise_ratio}] rppd_ratio rhigh_ratio
    foreach {name ratio} [list rppd $rppd_ratio rhigh $rhigh_ratio] {
        if {abs($ratio - 1) > 0.03} {
            records::fail "$where: $name gives [format %.4f $ratio] of 4kTR, so .noise cannot be trusted with it"
        }
    }

    # Refuse a run where any device adds negative or unreadable noise
    set label $where/noise_frontend
    set folder [file join $out $label]
    set contributions 0
    foreach line [split [lindex [dict get $results $label] 1] \n] {
        if {[regexp {^onoise_(\S.*?)\s*=\s*(\S+)\s*$} $line -> source value]} {
            if {![string is double -strict $value] || !($value >= 0)} {
                records::fail "$label: $source adds $value of noise at the carrier"
            }
            incr contributions
        }
    }
    if {$contributions == 0} {
        records::fail "$label printed no noise contributions"
    }
    if {[string first "Transient op started" [lindex [dict get $results $label] 1]] >= 0} {
        lappend fallback $where
    }

    # Refer the I1 - I2 noise to the tank at the carrier, and integrate it over the filter's noise bandwidth
    lassign [need $label {gain_tank gain_out_s filter_f3db_hz hold_v hold_residual_na}] \
        gain_tank gain_output f3db hold_v hold_residual
    if {[catch {
        set total [noise::read_spectrum [file join $folder noise_total.txt]]
        set circuit [noise::read_spectrum [file join $folder noise_circuit.txt]]
        set density [noise::to_tank [noise::density_at $total $carrier] $gain_output $gain_tank]
        set circuit_density [noise::to_tank [noise::density_at $circuit $carrier] $gain_output $gain_tank]
        set coil_density [expr {sqrt(max(0.0, $density ** 2 - $circuit_density ** 2))}]
        set band [expr {acos(-1) * $f3db}]
        set rms [noise::to_tank [noise::rms $total [expr {$carrier - $band / 2}] [expr {$carrier + $band / 2}]] \
            $gain_output $gain_tank]
        set rms_tank [noise::to_tank [noise::rms $total [expr {$carrier - $tank_bandwidth / 2}] \
            [expr {$carrier + $tank_bandwidth / 2}]] $gain_output $gain_tank]
    } message]} {
        records::fail "$label: $message"
    }
    records::say [format "%s: %.1f nV/rtHz at the carrier, %.1f uV rms over %.1f kHz" \
        $where [expr {$density * 1e9}] [expr {$rms * 1e6}] [expr {$band / 1e3}]]
    lappend rows [list $where [format %.4f $rppd_ratio] [format %.4f $rhigh_ratio] \
        [format %.2f [expr {$gain_output / $gain_tank * 1e6}]] [format %.3f $hold_v] [format %.2f $hold_residual] \
        [format %.1f [expr {$density * 1e9}]] [format %.1f [expr {$coil_density * 1e9}]] \
        [format %.1f [expr {$circuit_density * 1e9}]] [format %.1f [expr {$f3db / 1e3}]] \
        [format %.1f [expr {$band / 1e3}]] [format %.1f [expr {$rms * 1e6}]] [format %.1f [expr {$rms_tank * 1e6}]]]
}

set settled "hold\\_residual\\_na is the DC current left in the hold."
if {[llength $fallback] > 0} {
    append settled " With the hold open, the operating point converged only through ngspice's transient fallback at [join $fallback {, }]."
}
set intro [join [list \
    "Every figure here is an estimate from ngspice's .noise analysis at the zero-input operating point. ngspice's devices are silent in transient and .noise linearises the circuit, so the switching of the class-B rectifier is not in these figures." \
    "`benches/noise_frontend.sp` holds the tank (2.7 mH with 106 ohm in series, 600 pF), gm\\_pair, the rectifier and rect\\_mirror, biased by noiseless bench current sources as in `benches/frontend_tank.sp`, so the bias generator's own noise is left out. The summing node `i1` is held by a noiseless source at the level that the cell settles to with the hold open, as the rectifier's loop holds it while it conducts. The noise of I1 - I2 into that node is referred to the voltage across the tank by the gain at 125 kHz. $settled The coil's share is the difference between runs with and without the noise of its 106 ohm. gain\\_us is I1 - I2 per volt across the tank, hold\\_v the held level of `i1`, and every density is referred across the tank at 125 kHz." \
    "The tank limits only its own noise, to 6.25 kHz. The noise of the pair and the rectifier reaches the comparator through the envelope filter alone, whose band is wider, so the rms is integrated over the filter's noise bandwidth referred to the carrier (pi times its -3 dB frequency, centred on 125 kHz). That frequency is taken from lp\\_filter at 8.2 nA, the 7.2 nA energy of a 4 mV input plus the 1 nA standing current. The rms over the tank's 6.25 kHz is given beside it." \
    "Each corner first checks that the kit's rppd and rhigh give 4kTR in .noise (`benches/noise_resistor.sp`). The ratio of the noise power to 4kT Re Z at 125 kHz must lie within 3%. Every device's contribution at 125 kHz is printed, and a negative one fails the run."] "\n\n"]
records::table [file join $root doc records noise.md] "Noise estimate" $intro \
    "make noise" \
    {corner rppd_ratio rhigh_ratio gain_us hold_v hold_residual_na density_nv_rthz coil_nv_rthz circuit_nv_rthz filter_f3db_khz band_khz rms_uv rms_tank_band_uv} $rows
