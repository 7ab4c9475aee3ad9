* idle current at zero input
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
.param amplitude=0 trim=3

* analog supply, apart from the standard-cell load
vdd vdda_source 0 {vdd}
vsense vdda_source vdda 0

.tran 1u 2m 0 1u
.control
run
meas tran ivdd avg i(vsense) from=1.5m to=2m
let ivdda_ua = ivdd * 1e6
echo "ivdda_ua = $&ivdda_ua"
.endc
.end
