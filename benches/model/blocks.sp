* model blocks at one supply and temperature
.include @HEADER@
.include @NETLIST@
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14
.temp @TEMP@
.param vdd=@VDD@

vdd vdda 0 {vdd}

* bias generator alone, its outputs held at their working levels
.subckt bias_cell vdda
ibias ibias 0 50n
rbias ibias 0 100meg
cbias ibias 0 1p
xbias vdda 0 ibias vcm tail rect servo iref square standing compare bias_gen
vtail tail 0 0.55
vrect rect 0 0.15
vservo servo 0 0.9
viref iref 0 0.45
vsquare square 0 0.45
vstanding standing 0 1.0
vcompare compare 0 0.9
.ends

* tank, pair and rectifier with its mirrors into the squarer, fed by their own bias generator
.subckt pair_cell vdda params: amplitude=10m
ibias ibias 0 50n
rbias ibias 0 100meg
cbias ibias 0 1p
xbias vdda 0 ibias lcn tail rect servo iref square standing compare bias_gen
vstanding standing 0 1.0
vcompare compare 0 0.9
vemf lcn emf dc 0 sin(0 {amplitude/20} 125k)
lcoil emf coil 2.7m
rcoil coil lcp 106
ctank lcp lcn 600p
xpair vdda 0 lcp lcn p1 p2 tail gm_pair
vi1 p1 i1 0
vi2 p2 i2 0
xrect vdda 0 i1 i2 rect servo gp gn fd rectifier
xmirror vdda 0 i1 gp i1 gn fd fd out out2 rect_mirror
vout out q1 0
vout2 out2 q2 0
xsquare vdda 0 q1 q2 iref squared square squarer
vsquared squared 0 1.0
.ends

* squarer with the rectifier's output shape on both inputs, a full-wave rectified carrier
* of the pair's peak with the fitted gain and dead band, into the mirror filter
.subckt square_cell vdda params: peak=12n gain=1 dead=0
bin vdda sense i = {gain} * max({peak} * abs(sin(2 * pi * 125k * time)) - {dead}, 0)
rin vdda sense 10g
vsense sense iin 0
bin2 vdda sense2 i = {gain} * max({peak} * abs(sin(2 * pi * 125k * time)) - {dead}, 0)
rin2 vdda sense2 10g
vsense2 sense2 iin2 0
iref vdda iref 10n
rref vdda iref 10g
ibsq vdda ibsq 10n
rbsq vdda ibsq 10g
vam iout iout_filter 0
xsq vdda 0 iin iin2 iref iout ibsq squarer
xlp vdda 0 iout_filter e iemon lp_filter
iblp iout_filter 0 1n
vmon iemon 0 0.6
ve e 0 0.3
.ends

xbias vdda bias_cell
@INSTANCES@

.save i(v.xbias.viref) i(v.xbias.vstanding) i(v.xbias.vcompare) i(v.xbias.vtail)
@SAVES@
.tran 10n 400u 0 @STEP@

.control
run

* Average over the last ten carrier cycles, when the tank, servo and drive loops have settled
meas tran iref_avg avg i(v.xbias.viref) from=320u to=400u
meas tran standing_avg avg i(v.xbias.vstanding) from=320u to=400u
meas tran compare_avg avg i(v.xbias.vcompare) from=320u to=400u
meas tran tail_avg avg i(v.xbias.vtail) from=320u to=400u
let iref_a = abs(iref_avg)
let standing_a = abs(standing_avg)
let compare_a = abs(compare_avg)
let tail_a = abs(tail_avg)
echo "iref_a = $&iref_a"
echo "standing_a = $&standing_a"
echo "compare_a = $&compare_a"
echo "tail_a = $&tail_a"

@MEASURES@
.endc
.end
