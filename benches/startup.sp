* bias generator start-up from a supply ramp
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
* Loosen abstol to 1 pA: a dead cell leaves every load at a few fA, where 10 fA stalls the
* step at an ammeter; 1 pA is still 50 times finer than the 5% band on the 1 nA filter output
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-12
.param ramp=10u sink_on=0 settle_window=2m
.csparam ramp_end={ramp}
.csparam sink_start={sink_on}
.csparam stop_time={max(ramp, sink_on) + settle_window}

* supply ramp from 0 V
vdd vdda 0 pwl(0 0 {ramp} {vdd})

* PMIC sink: a kit nMOS mirror whose diode takes the reference, so the pin never goes below vssa
ireference 0 reference pwl(0 0 {sink_on + 1n} 0 {sink_on + 1u} 50n)
xsinkdiode reference reference 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsinkout sink reference 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
rsink sink 0 100meg
csink sink 0 1p
vsink ibias sink 0

* bias generator, each output through its own ammeter into the block that uses it
vcell vdda cell_supply 0
xbias cell_supply 0 ibias lcn tail_out rect_out servo_out iref_out square_out filter_out compare_out bias_gen
vtail tail_out tail 0
vrect rect_out rect_bias 0
vservo servo_bias servo_out 0
viref iref_out iref 0
vsquare square_out square_bias 0
vfilter iout filter_out 0
vcompare compare_bias compare_out 0

* receiver blocks at zero input, tank across lcp and lcn
lcoil lcn coil 2.7m
rcoil coil lcp 106
ctank lcp lcn 600p
xpair vdda 0 lcp lcn i1 i2 tail gm_pair
xrect vdda 0 i1 i2 rect_bias servo_bias rect_gp rect_gn rect_fd rectifier
xmirror vdda 0 i1 rect_gp i1 rect_gn rect_fd rect_fd iin iin2 rect_mirror
xsquare vdda 0 iin iin2 iref iout square_bias squarer
xfilter vdda 0 iout e iemon lp_filter
xcompare vdda 0 e trim2 trim1 trim0 det compare_bias comparator
vmon iemon 0 0.6
xload det_logic det vdda 0 sg13g2_buf_1
cdet det 0 1p

* trim code 3, pins strapped to the rails through 1 kohm
rtrim2 trim2 0 1k
rtrim1 trim1 vdda 1k
rtrim0 trim0 vdda 1k

.control
save i(vdd) i(vcell) i(vsink) i(vtail) i(vrect) i(vservo) i(viref) i(vsquare) i(vfilter) i(vcompare) v(lcn) v(ibias)
tran 0.5u $&stop_time 0 0.5u

* Judge each output against its design ratio to the sink current
* The sink itself must reach 10% of its reference and vcm 0.2 to 0.4 V, so a dead cell fails even where leakage ratios happen to fit.
* Add 1e-18 A so that the ratios stay defined at t = 0, where the rail and every current are exactly zero
let sink = i(vsink) + 1e-18
let wanted = 50n
let ratio_tail = i(vtail) / sink
let ratio_rect = i(vrect) / sink
let ratio_servo = i(vservo) / sink
let ratio_iref = i(viref) / sink
let ratio_square = i(vsquare) / sink
let ratio_filter = i(vfilter) / sink
let ratio_compare = i(vcompare) / sink
let bad = abs(sink / wanted - 1) gt 0.1
let bad = bad + (abs(ratio_tail / 6 - 1) gt 0.05)
let bad = bad + (abs(ratio_rect / 0.2 - 1) gt 0.05)
let bad = bad + (abs(ratio_servo / 0.4 - 1) gt 0.05)
let bad = bad + (abs(ratio_iref / 0.2 - 1) gt 0.05)
let bad = bad + (abs(ratio_square / 0.2 - 1) gt 0.05)
let bad = bad + (abs(ratio_filter / 0.02 - 1) gt 0.05)
let bad = bad + (abs(ratio_compare / 0.12 - 1) gt 0.05)
let bad = bad + (v(lcn) lt 0.2) + (v(lcn) gt 0.4)
let bad = bad gt 0

* Time from the later of the ramp end and the sink turn-on until nothing is out of bounds
let start = ramp_end
if sink_start > ramp_end
  let start = sink_start
end
let points = length(time)
let last_bad = vecmax(time * bad)
let settle_us = 1e9
let ready_us = 1e9
if bad[points - 1] = 0
  let ready_us = last_bad * 1e6
  let settle_us = (last_bad - start) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
end
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"

* Final values
let sink_na = sink[points - 1] * 1e9
let final_tail = ratio_tail[points - 1]
let final_rect = ratio_rect[points - 1]
let final_servo = ratio_servo[points - 1]
let final_iref = ratio_iref[points - 1]
let final_square = ratio_square[points - 1]
let final_filter = ratio_filter[points - 1]
let final_compare = ratio_compare[points - 1]
let final_vcm = v(lcn)[points - 1]
let final_pin = v(ibias)[points - 1]
echo "sink_na = $&sink_na"
echo "ratio_tail = $&final_tail"
echo "ratio_rect = $&final_rect"
echo "ratio_servo = $&final_servo"
echo "ratio_iref = $&final_iref"
echo "ratio_square = $&final_square"
echo "ratio_filter = $&final_filter"
echo "ratio_compare = $&final_compare"
echo "vcm_v = $&final_vcm"
echo "ibias_pin_v = $&final_pin"

* Supply currents at the end of the run: the cell's own, less what it sources, and the whole receiver's
let own = i(vcell) - i(vtail) - i(vrect) - i(viref) - i(vsquare)
let cell_own_na = own[points - 1] * 1e9
let supply = -i(vdd)
let receiver_ua = supply[points - 1] * 1e6
echo "cell_own_na = $&cell_own_na"
echo "receiver_ua = $&receiver_ua"
.endc
.end
