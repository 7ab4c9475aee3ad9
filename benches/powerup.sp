* receiver power-up at zero input
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rubberwake_afe.spice
.include @ROOT@/spice/rubberwake.spice
.include @COSIM@
.include @ROOT@/benches/trim_pins.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14

.param trim=0
.param ramp=10u
.param stop=2.5m
.csparam half_supply={vdd/2}
.csparam stop_time={stop}

* Ramp the rail from 0 V, so the filter capacitor starts discharged
vdd vdda 0 pwl(0 0 {ramp} {vdd})

* PMIC sink: a kit nMOS mirror whose diode takes the reference
ireference 0 reference 50n
xsinkdiode reference reference 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsinkout ibias reference 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
rsink ibias 0 100meg
csink ibias 0 1p

* tank with no field
lcoil lcn coil 2.7m
rcoil coil lcp 106
ctank lcp lcn 600p

* Start the clock and release reset once the rail is up, as the PMIC's sequencer does
vclock clock_source 0 pulse(0 {vdd} {ramp + 10u} 20n 20n {0.5/32768 - 20n} {1/32768})
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 50u 0 {50u + 100n} {vdd})
rreset reset_source rst_n 1k
rclear wake_clr 0 10k

* Code 0 puts the threshold at its lowest, the worst case for a false det
xtrim trim2 trim1 trim0 0 trim_pins code={trim}
rcode7 code7 0 1k
rcode6 code6 0 1k
rcode5 code5 vdda 1k
rcode4 code4 vdda 1k
rcode3 code3 0 1k
rcode2 code2 vdda 1k
rcode1 code1 0 1k
rcode0 code0 vdda 1k

xreceiver vdda 0 lcp lcn ibias trim2 trim1 trim0 iemon det clk rst_n wake_clr
+ code7 code6 code5 code4 code3 code2 code1 code0 wake rubberwake
vmon iemon 0 0.6
cwake wake 0 1p

* det into the PMIC's standard-cell input on the logic rail and 1 pF of route
vlogic logic_supply 0 pwl(0 0 {ramp} {vdd})
xpmic det_pmic det logic_supply 0 sg13g2_buf_1
cdet det 0 1p

.control
save v(wake) v(det) i(vmon)
tran 0.2u $&stop_time 0 0.2u

* Time det spends above half the rail, and count rising edges of wake
let points = length(time)
let det_high = v(det) gt half_supply
let steps = time[1, points - 1] - time[0, points - 2]
let det_high_us = mean(det_high[1, points - 1] * steps) * (points - 1) * 1e6
let det_peak_v = vecmax(v(det))
let high = v(wake) gt half_supply
let rising = high[1, points - 1] * (1 - high[0, points - 2])
let wakes = mean(rising) * (points - 1) + high[0]
let energy = -i(vmon)
let energy_peak_na = vecmax(energy) * 1e9
let energy_final_na = energy[points - 1] * 1e9
echo "det_high_us = $&det_high_us"
echo "det_peak_v = $&det_peak_v"
echo "wakes = $&wakes"
echo "energy_peak_na = $&energy_peak_na"
echo "energy_final_na = $&energy_final_na"
.endc
.end
