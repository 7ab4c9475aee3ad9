rectifier delivered mean square at the 4 mV and 10 mV levels, and idle output

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/rectifier.spice
.include ../build/xschem/rect_mirror.spice
.include ../build/xschem/squarer.spice
.options num_threads=1
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14

* supply and the squarer output
vdda vdda 0 {vdd}
vout nout 0 0.6

* rectifier, mirrors and squarer, driven by a differential current of peak amplitude
.subckt rect_cell vdda nout params: amplitude=0
xr vdda 0 a1 a2 rb sb gp gn fd rectifier
xm vdda 0 a1 gp a1 gn fd fd r1 r2 rect_mirror
ia1 vdda a1 dc 150n sin(150n {amplitude/2} 125k)
ra1 a1 vdda 10g
ca1 a1 vdda 0.1p
ia2 vdda a2 dc 150n sin(150n {-amplitude/2} 125k)
ra2 a2 vdda 10g
ca2 a2 vdda 0.1p
irb vdda rb 10n
rrb rb vdda 10g
crb rb vdda 0.1p
isb sb 0 20n
rsb sb 0 10g
csb sb 0 0.1p
vm1 r1 q1 0
vm2 r2 q2 0
xs vdda 0 q1 q2 qref nout sq squarer
iref vdda qref 10n
rref vdda qref 10g
cref vdda qref 0.1p
isq vdda sq 10n
rsq vdda sq 10g
csq vdda sq 0.1p
.ends

* 4 mV (12 nA peak), zero input, 10 mV (30 nA peak), 100 mV (300 nA peak)
xa vdda nout rect_cell amplitude=12n
xz vdda nout rect_cell amplitude=0
xb vdda nout rect_cell amplitude=30n
xc vdda nout rect_cell amplitude=300n

.save i(v.xa.vm1) i(v.xa.vm2) i(v.xb.vm1) i(v.xb.vm2) i(v.xz.vm1) i(v.xz.vm2) i(v.xc.vm1) i(v.xc.vm2)
.tran 10n 400u 0 20n

.control
run

* products of the two outputs, as the squarer multiplies them
let product_a = i(v.xa.vm1)*i(v.xa.vm2)
let product_b = i(v.xb.vm1)*i(v.xb.vm2)
let ms_a = 1e9
let ms_b = 1e9
let idle = 1e9
let idle2 = 1e9
let idle_early = 1e9
let mean_a = 0
let mean_b = 0
meas tran ms_a avg product_a from=320u to=400u
meas tran ms_b avg product_b from=320u to=400u
meas tran idle avg i(v.xz.vm1) from=320u to=400u
meas tran idle2 avg i(v.xz.vm2) from=320u to=400u
meas tran idle_early avg i(v.xz.vm1) from=240u to=320u
meas tran mean_a avg i(v.xa.vm1) from=320u to=400u
meas tran mean_b avg i(v.xb.vm1) from=320u to=400u
let clamp_a = 1e-3
let clamp_b = 1e-3
meas tran clamp_a max i(v.xc.vm1) from=320u to=400u
meas tran clamp_b max i(v.xc.vm2) from=320u to=400u

* ratios against the ideal full-wave output
let ms_ratio_4mv = ms_a/(12e-9^2/2)
let ms_ratio_10mv = ms_b/(30e-9^2/2)
let rect_ratio_4mv = mean_a/(2/pi*12e-9)
let rect_ratio_10mv = mean_b/(2/pi*30e-9)
let rect_idle_na = idle*1e9
let rect_idle2_na = idle2*1e9
let settle_idle_na = abs(idle - idle_early)*1e9
let clamp_peak_na = max(clamp_a, clamp_b)*1e9
echo "rect_idle_na = $&rect_idle_na"
echo "rect_idle2_na = $&rect_idle2_na"
echo "settle_idle_na = $&settle_idle_na"
echo "ms_ratio_4mv = $&ms_ratio_4mv"
echo "ms_ratio_10mv = $&ms_ratio_10mv"
echo "rect_ratio_4mv = $&rect_ratio_4mv"
echo "rect_ratio_10mv = $&rect_ratio_10mv"
echo "clamp_peak_na = $&clamp_peak_na"
.endc
.end
