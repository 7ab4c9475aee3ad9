* filtered energy of the front end at a steady carrier
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/gm_pair.spice
.include ../build/xschem/rectifier.spice
.include ../build/xschem/rect_mirror.spice
.include ../build/xschem/squarer.spice
.include ../build/xschem/lp_filter.spice
.include ../build/xschem/comparator.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14
.param amplitude=10m

vdd vdda 0 {vdd}
ibias ibias 0 50n
rbias ibias 0 100meg
cbias ibias 0 1p

* tank driven by an EMF of amplitude/Q
vemf lcn emf dc 0 sin(0 {amplitude/20} 125k)
lcoil emf coil 2.7m
rcoil coil lcp 106
ctank lcp lcn 600p

* front end with an ammeter between filter and comparator
xbias vdda 0 ibias lcn tail rect_bias servo_bias iref square_bias iout compare_bias bias_gen
xpair vdda 0 lcp lcn i1 i2 tail gm_pair
xrect vdda 0 i1 i2 rect_bias servo_bias rect_gp rect_gn rect_fd rectifier
xmirror vdda 0 i1 rect_gp i1 rect_gn rect_fd rect_fd iin iin2 rect_mirror
xsquare vdda 0 iin iin2 iref iout square_bias squarer
xfilter vdda 0 iout e_filter iemon lp_filter
vsense e_filter e 0
xcompare vdda 0 e vdda vdda vdda det compare_bias comparator
vmon iemon 0 0.6

* det into one standard-cell input on the logic rail and 1 pF of route
vlogic logic_supply 0 {vdd}
xload det_logic det logic_supply 0 sg13g2_buf_1
cdet det 0 1p

.save i(vsense)
.tran 0.2u 1.6m 0 0.2u
.control
run

* Average over whole carrier cycles once the servo has settled
meas tran energy avg i(vsense) from=1.2m to=1.6m
meas tran energy_early avg i(vsense) from=0.8m to=1.2m
let energy_na = energy * 1e9
let settle_pct = abs(energy - energy_early) / energy * 100
echo "energy_na = $&energy_na"
echo "settle_pct = $&settle_pct"
.endc
.end
