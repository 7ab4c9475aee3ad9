* trim search, rising threshold of each code on a slow ramp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/trim_pins.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14
* Hold the truncation error tighter than the default trtol of 7: at 70 C the step collapsed
* ("timestep too small" at ibias) at some step sizes just as the comparator began to trip
.options trtol=1

* Trim conditions: the corner's process at 1.2 V and 27 C
.temp 27
.param vdd=1.2
.param code=0

vdd vdda 0 {vdd}
ibias ibias 0 50n
rbias ibias 0 100meg
cbias ibias 0 1p

* bias generator with its other outputs held at their working levels
xbias vdda 0 ibias vcm tail rect_bias servo_bias iref square_bias filter_bias compare_bias bias_gen
vtail tail 0 0.55
vrect rect_bias 0 0.15
vservo servo_bias 0 0.9
viref iref 0 0.45
vsquare square_bias 0 0.45
vfilter filter_bias 0 0.9

* energy ramp of 0.25 nA per ms from a cascode-like source. The threshold node
* slews on the small difference current near the trip, so a ramp reads high by
* about its slope times that delay: at code 4 (tt) 0.25, 0.5 and 1 nA/ms read
* 5.20, 5.25 and 5.33 nA, and the earlier 40 nA/ms read 55% high
ie vdda e pwl(0 0 48m 12n)
re vdda e 10g

* trim pins from the code
xtrim trim2 trim1 trim0 0 trim_pins code={code}
xcompare vdda 0 e trim2 trim1 trim0 det compare_bias comparator

* det into one standard-cell input on the logic rail and 1 pF of route
vlogic logic_supply 0 {vdd}
xload det_logic det logic_supply 0 sg13g2_buf_1
cdet det 0 1p

.control
save v(det)
foreach value 0 1 2 3 4 5 6 7
  alterparam code = $value
  reset
  tran 20u 48m 0 20u
  meas tran trip when v(det)=0.6 rise=1
  let threshold_a = trip * 0.25e-6
  echo "threshold_$value = $&threshold_a"
end
.endc
.end
