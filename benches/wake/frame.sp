* wake frame at 4 kbit/s
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rubberwake_afe.spice
.include @ROOT@/spice/rubberwake.spice
.include @COSIM@
.include @ROOT@/benches/trim_pins.spice
.include @ROOT@/benches/code_pins.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14

.param amplitude=10m
.param trim=3
.param code=53
.param frame=53
.param burst_on=2
.param burst_off=4
.param ibias_current=50n
.param frame_start=1m
.param bit_time=250u
.param edge=1u
.param tail=2m
.csparam frame_end={frame_start + 8*bit_time}
.csparam stop_time={frame_start + 8*bit_time + tail}
.csparam half_supply={vdd/2}
.csparam field_on={frame_start + burst_on*bit_time}
.csparam field_off={frame_start + burst_off*bit_time}
.csparam edge_low={0.1*vdd}
.csparam edge_high={0.9*vdd}

* bits of the frame, bit 7 sent first
.param frame7={floor(frame/128) - 2*floor(frame/256)}
.param frame6={floor(frame/64) - 2*floor(frame/128)}
.param frame5={floor(frame/32) - 2*floor(frame/64)}
.param frame4={floor(frame/16) - 2*floor(frame/32)}
.param frame3={floor(frame/8) - 2*floor(frame/16)}
.param frame2={floor(frame/4) - 2*floor(frame/8)}
.param frame1={floor(frame/2) - 2*floor(frame/4)}
.param frame0={frame - 2*floor(frame/2)}

* supply and the PMIC's bias current through its source impedance
vdd vdda 0 {vdd}
ibias ibias 0 {ibias_current}
rbias ibias 0 100meg
cbias ibias 0 1p

* on-off keyed field
venvelope envelope 0 pwl(0 0
+ {frame_start} 0 {frame_start + edge} {frame7}
+ {frame_start + bit_time} {frame7} {frame_start + bit_time + edge} {frame6}
+ {frame_start + 2*bit_time} {frame6} {frame_start + 2*bit_time + edge} {frame5}
+ {frame_start + 3*bit_time} {frame5} {frame_start + 3*bit_time + edge} {frame4}
+ {frame_start + 4*bit_time} {frame4} {frame_start + 4*bit_time + edge} {frame3}
+ {frame_start + 5*bit_time} {frame3} {frame_start + 5*bit_time + edge} {frame2}
+ {frame_start + 6*bit_time} {frame2} {frame_start + 6*bit_time + edge} {frame1}
+ {frame_start + 7*bit_time} {frame1} {frame_start + 7*bit_time + edge} {frame0}
+ {frame_start + 8*bit_time} {frame0} {frame_start + 8*bit_time + edge} 0)
bemf lcn emf v = v(envelope) * {amplitude/20} * sin(2*pi*125e3*time)
lcoil emf coil 2.7m
rcoil coil lcp 106
ctank lcp lcn 600p

* 32.768 kHz clock and reset with real edges
vclock clock_source 0 pulse(0 {vdd} 5u 20n 20n {0.5/32768 - 20n} {1/32768})
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 50u 0 {50u + 100n} {vdd})
rreset reset_source rst_n 1k
rclear wake_clr 0 10k

* trim and code pins strapped through 1 kohm
xtrim trim2 trim1 trim0 0 trim_pins code={trim}
xcode code7 code6 code5 code4 code3 code2 code1 code0 0 code_pins code={code}

* receiver, with the PMIC's monitor pin and sequencer input as loads
xreceiver vdda 0 lcp lcn ibias trim2 trim1 trim0 iemon det clk rst_n wake_clr
+ code7 code6 code5 code4 code3 code2 code1 code0 wake rubberwake
vmon iemon 0 0.6
cwake wake 0 1p

* det into the PMIC's standard-cell input on the logic rail and 1 pF of route
vlogic logic_supply 0 {vdd}
xpmic det_pmic det logic_supply 0 sg13g2_buf_1
cdet det 0 1p

.control
save v(wake) v(det)
tran 0.2u $&stop_time 0 0.2u

* Count rising edges of wake and time the first one
let high = v(wake) gt half_supply
let points = length(high)
let rising = high[1, points - 1] * (1 - high[0, points - 2])
let wakes = mean(rising) * (points - 1)
let first_high = vecmin(time + 1 * (1 - high))
let latency_us = 1e9
if wakes > 0
  let latency_us = (first_high - frame_end) * 1e6
end
echo "latency_us = $&latency_us"
echo "wakes = $&wakes"

* Time det against the first burst of field, 1 s when an edge never comes
let det_high = v(det) gt half_supply
let det_up = vecmin(time + 1 * (1 - det_high * (time gt field_on)))
let det_down = vecmin(time + 1 * (1 - (1 - det_high) * (time gt field_off)))
let det_rise_us = (det_up - field_on) * 1e6
let det_fall_us = (det_down - field_off) * 1e6
echo "det_rise_us = $&det_rise_us"
echo "det_fall_us = $&det_fall_us"

* Time every det edge from 10% to 90% of the supply and keep the slowest
* Pair the crossings by count, so a runt or a missing edge prints 1e9 instead of a pair from two edges.
let above = v(det) gt edge_low
let lower_rises = mean(above[1, points - 1] * (1 - above[0, points - 2])) * (points - 1)
let lower_falls = mean(above[0, points - 2] * (1 - above[1, points - 1])) * (points - 1)
let above = v(det) gt edge_high
let upper_rises = mean(above[1, points - 1] * (1 - above[0, points - 2])) * (points - 1)
let upper_falls = mean(above[0, points - 2] * (1 - above[1, points - 1])) * (points - 1)
let det_edge_us = 1e9
if lower_rises > 0 and upper_rises = lower_rises and lower_falls = lower_rises and upper_falls = lower_rises
  let det_edge_us = 0
  let edge = 1
  while edge <= lower_rises
    meas tran edge_start when v(det)=$&edge_low rise=$&edge
    meas tran edge_end when v(det)=$&edge_high rise=$&edge
    let span_us = (edge_end - edge_start) * 1e6
    let det_edge_us = (span_us gt det_edge_us) * span_us + (span_us le det_edge_us) * det_edge_us
    meas tran edge_start when v(det)=$&edge_high fall=$&edge
    meas tran edge_end when v(det)=$&edge_low fall=$&edge
    let span_us = (edge_end - edge_start) * 1e6
    let det_edge_us = (span_us gt det_edge_us) * span_us + (span_us le det_edge_us) * det_edge_us
    let edge = edge + 1
  end
end
echo "det_edges = $&lower_rises"
echo "det_edge_us = $&det_edge_us"
.endc
.end
