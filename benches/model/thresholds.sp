* comparator rising threshold of each listed code on a slow ramp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/trim_pins.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14
* Hold the truncation error tighter than the default trtol of 7: at 70 C the step collapsed
* ("timestep too small" at ibias) at some step sizes just as the comparator began to trip
.options trtol=1
.temp @TEMP@
.param vdd=@VDD@
.param code=0
.param ramp_start=0
.param ramp_stop=12n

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

* energy ramp of 0.25 nA per ms, slow enough that the threshold node follows it;
* steps of at most 5 us carry the stepping through det's edge at 70 C (doc/failures.rst)
.param ramp_time={(ramp_stop - ramp_start) / 0.25n * 1m}
.csparam ramp_length={ramp_time}
.csparam ramp_low={ramp_start}
.csparam ramp_high={ramp_stop}
ie vdda e pwl(0 {ramp_start} {ramp_time} {ramp_stop})
re vdda e 10g

xtrim trim2 trim1 trim0 0 trim_pins code={code}
xcompare vdda 0 e trim2 trim1 trim0 det compare_bias comparator

* det into one standard-cell input on the logic rail and 1 pF of route
vlogic logic_supply 0 {vdd}
xload det_logic det logic_supply 0 sg13g2_buf_1
cdet det 0 1p

.control
save v(det)
foreach value @CODES@
  alterparam code = $value
  reset
  tran 5u $&ramp_length 0 5u
  meas tran trip when v(det)=0.6 rise=1
  let threshold_a = ramp_low + trip / ramp_length * (ramp_high - ramp_low)
  echo "threshold_$value = $&threshold_a"
end
.endc
.end
