* energy gain at 10 mV before trim, one mismatch sample
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/gm_pair.spice
.include ../build/xschem/rectifier.spice
.include ../build/xschem/squarer.spice
.include ../build/xschem/lp_filter.spice
.include ../build/xschem/comparator.spice
.include ../spice/rubberwake_afe.spice
.include receiver_fixture.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14
.param amplitude=10m trim=3
vdd vdda 0 {vdd}

.tran 0.2u 1.5m 0 0.2u
.control
save i(vmon)
run
meas tran energy avg i(vmon) from=1.1m to=1.5m
let energy = -energy
let energy_gain = energy * 1e9 / 100
echo "energy_gain = $&energy_gain"

* Show the energy settled before the window, since the operating point may come from the transient fallback.
* The window spans 12 whole carrier cycles, because the energy keeps a 125 kHz ripple of about 30 nA peak-to-peak.
meas tran energy_before avg i(vmon) from=1.004m to=1.1m
let settle_pct = 100 * abs(-energy_before / energy - 1)
echo "settle_pct = $&settle_pct"
.endc
.end
