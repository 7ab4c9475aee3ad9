* trim search, filtered energy at a steady 4 mV input
.include @HEADER@
.include @NETLIST@
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14

* Trim conditions: the corner's process at 1.2 V and 27 C
.temp 27
.param vdd=1.2
.param amplitude=4m

* supply and the PMIC's bias current through its source impedance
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
meas tran energy_a avg i(vsense) from=1.2m to=1.6m
.endc
.end
