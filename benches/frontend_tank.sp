tank, input pair and rectifier at 10 mV peak

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/gm_pair.spice
.include ../build/xschem/rectifier.spice
.include ../build/xschem/rect_mirror.spice
.options num_threads=1
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14

.param vcm=0.3

* supplies and load
vdda vdda 0 {vdd}
vload nload 0 0.45

* tank driven by 0.5 mV of EMF, 10 mV peak across it at resonance
vemf lcn emf dc 0 sin(0 0.5m 125k)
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

xpair vdda 0 lcp lcn p1 p2 tail gm_pair
vi1 p1 i1 0
vi2 p2 i2 0
xrect vdda 0 i1 i2 brect bservo gp gn fd rectifier
xmirror vdda 0 i1 gp i1 gn fd fd out out2 rect_mirror
vm out nload 0
vm2 out2 nload 0

.save i(vm) i(vi1) i(vi2) v(lcp) v(lcn)
.tran 20n 800u 0 20n

.control
run
meas tran iout_max max i(vm) from=720u to=800u
meas tran iout_avg avg i(vm) from=720u to=800u
let vtank = v(lcp) - v(lcn)
let idiff = i(vi1) - i(vi2)
meas tran tank_max max vtank from=720u to=800u
meas tran diff_max max idiff from=720u to=800u
meas tran diff_min min idiff from=720u to=800u
let iin_peak_na = iout_max*1e9
let iin_avg_na = iout_avg*1e9
let tank_peak_mv = tank_max*1e3
let pair_peak_na = (diff_max - diff_min)*0.5e9
echo "tank_peak_mv = $&tank_peak_mv"
echo "pair_peak_na = $&pair_peak_na"
echo "iin_peak_na = $&iin_peak_na"
echo "iin_avg_na = $&iin_avg_na"
.endc
.end
