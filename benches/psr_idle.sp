* supply rejection at zero input, comparator edges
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
* Use code 0, the lowest threshold, so a ripple-driven toggle shows at any trim
.param amplitude=0 trim=0
.csparam vdd_half={vdd/2}

* 50 mV peak-to-peak 1 MHz square with 10 ns edges on the rail from 1 ms
vdd vdda_dc 0 {vdd}
vripple vdda vdda_dc pulse(-25m 25m 1m 10n 10n {0.5u - 10n} 1u)

.tran 50n 1.6m 0 50n
.control
save v(det) v(vdda) v(xafe.xbias.pg) i(vmon)
run

* Show the energy settled before the ripple starts, since the operating point may come from the transient fallback.
* At slow_cold the zero-input energy takes about 0.8 ms to reach its rest level of 1.5 nA.
meas tran energy_early avg i(vmon) from=0.9m to=0.95m
meas tran energy_late avg i(vmon) from=0.95m to=1m
let settle_na = 1e9 * abs(energy_late - energy_early)
echo "settle_na = $&settle_na"

* Show det low at rest, since a det held high by the zero-input energy would count no edges
meas tran det_rest max v(det) from=0.9m to=1m
echo "det_rest_v = $&det_rest"

* Count every det edge over the last 0.5 ms
let high = v(det) gt vdd_half
let points = length(high)
let edges = abs(high[1, points - 1] - high[0, points - 2])
let window = (time[1, points - 1] gt 1.1m)
let toggles = mean(edges * window) * (points - 1)
echo "toggles = $&toggles"
let bias_line = v(vdda) - v(xafe.xbias.pg)
meas tran bias_ripple pp bias_line from=1.1m to=1.6m
let bias_ripple_mv = bias_ripple * 1e3
echo "bias_ripple_mv = $&bias_ripple_mv"
.endc
.end
