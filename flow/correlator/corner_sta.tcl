# Correlator timing and power at one corner

foreach name {FINAL_ODB FINAL_SPEF CORNER_LIB SDC_PATH} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "corner_sta: $name is not set or not readable"
        exit 1
    }
}

# Load the routed design with this corner's Liberty alone
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# Report the worst slack of each check
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3

# Toggle every input 0.1 times a clock period, and let OpenSTA carry it through the logic
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 4

exit 0
