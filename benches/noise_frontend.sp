* front-end noise at zero input
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/gm_pair.spice
.include ../build/xschem/rectifier.spice
.include ../build/xschem/rect_mirror.spice
.include ../build/xschem/lp_filter.spice
* Choose the sparse solver, because the noise analysis stops under KLU
.options num_threads=1 sparse
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14

.param vcm=0.3
.param energy=7.2n
.param standing=1n
.csparam sweep_low=25k
.csparam sweep_high=225k
.csparam sweep_points=2001

* supplies and load
vdda vdda 0 {vdd}
vload nload 0 0.45

* tank, with the EMF as the input of the noise analysis
vemf lcn emf dc 0 ac 1
lcoil emf coil 2.7m
rcoil coil lcp 106
ctank lcp lcn 600p

* common mode on lcn
vcm vcmsrc 0 {vcm}
rcm vcmsrc lcn 1meg
xccm lcn 0 cap_cmim w=36u l=36u m=1

* bias currents
itail vdda tail 300n
rtail tail vdda 10g
ctail tail vdda 0.1p
irect vdda brect 10n
rrect brect vdda 10g
crect brect vdda 0.1p
iservo bservo 0 20n
rservo bservo 0 10g
cservo bservo 0 0.1p

xpair vdda 0 lcp lcn i1 i2 tail gm_pair
xrect vdda 0 i1 i2 brect bservo gp gn fd rectifier
xmirror vdda 0 i1 gp i1 gn fd fd out out2 rect_mirror
vm out nload 0
vm2 out2 nload 0

* Hold the summing node where the rectifier's loop holds it while it conducts.
* The level is found first with the hold open, and the hold's resistor is noiseless.
vhold hold 0 dc 0.2
rhold hold i1 1e15 noisy=0
hsense sense 0 vhold 1

* envelope filter at the energy of the rising threshold, with its standing current
ienergy filter_in 0 dc {energy + standing} ac 0
xfilter vdda 0 filter_in filter_out filter_monitor lp_filter
vfilter filter_out 0 0.4
vmonitor filter_monitor 0 0.6

.control
* find the summing node's own level, then hold it there
op
let hold_v = v(i1)
echo "hold_v = $&hold_v"
alter vhold dc = $&hold_v
alter rhold = 1
op
let hold_residual_na = i(vhold) * 1e9
echo "hold_residual_na = $&hold_residual_na"

* gain from the EMF to the tank and to I1 - I2 at the carrier
ac lin 1 125k 125k
let gain_tank = mag(v(lcp) - v(lcn))
let gain_out_s = mag(v(sense))
echo "gain_tank = $&gain_tank"
echo "gain_out_s = $&gain_out_s"

* noise of I1 - I2 around the carrier, in A/rtHz as volts on sense
noise v(sense) vemf lin $&sweep_points $&sweep_low $&sweep_high
setplot previous
wrdata noise_total.txt onoise_spectrum

* the same without the coil's resistance
alter rcoil noisy = 0
noise v(sense) vemf lin $&sweep_points $&sweep_low $&sweep_high
setplot previous
wrdata noise_circuit.txt onoise_spectrum

* every contribution at the carrier, since the kit gives some devices negative noise
alter rcoil noisy = 1
noise v(sense) vemf lin 1 125k 125k 1
print all

* bandwidth of the envelope filter
alter ienergy ac = 1
alter vemf ac = 0
ac dec 100 10 10meg
let filter_gain = mag(i(vfilter))
let filter_target = filter_gain[0] / sqrt(2)
meas ac filter_f3db_hz when filter_gain = $&filter_target fall=1
.endc
.end
