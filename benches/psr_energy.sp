* supply rejection of the filtered energy at 10 mV
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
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
.param amplitude=10m trim=3 ripple=0

* 50 mV peak-to-peak 1 MHz square with 10 ns edges on the rail from 0.4 ms
vdd vdda_dc 0 {vdd}
vripple vdda vdda_dc pulse({-ripple} {ripple} 0.4m 10n 10n {0.5u - 10n} 1u)

.control
save i(vmon)

* Run once clean and once with the ripple
tran 50n 1.4m 0 50n
meas tran energy_clean avg i(vmon) from=0.9m to=1.4m
set clean = "$&energy_clean"

* Show the energy settled before the window, since the operating point may come from the transient fallback.
* The window spans 12 whole carrier cycles, because the energy keeps a 125 kHz ripple.
meas tran energy_before avg i(vmon) from=0.804m to=0.9m
let settle_pct = 100 * abs(energy_before / energy_clean - 1)
echo "settle_pct = $&settle_pct"
alterparam ripple = 25m
reset
tran 50n 1.4m 0 50n
meas tran energy_ripple avg i(vmon) from=0.9m to=1.4m
let shift_pct = 100 * abs(energy_ripple / $clean - 1)
echo "shift_pct = $&shift_pct"
.endc
.end
