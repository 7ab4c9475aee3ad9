rectifier class-B rectification at the 4 mV and 10 mV levels

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/rectifier.spice
.options num_threads=1
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14


* supplies
vdda vdda 0 {vdd}
vload nload 0 0.45

* 4 mV level: 12 nA peak of I1 - I2
xa vdda 0 a1 a2 aout aout2 arect aservo rectifier
ia1 vdda a1 dc 150n sin(150n 6n 125k)
ra1 a1 vdda 10g
ca1 a1 vdda 0.1p
ia2 vdda a2 dc 150n sin(150n -6n 125k)
ra2 a2 vdda 10g
ca2 a2 vdda 0.1p
iarect vdda arect 10n
rarect arect vdda 10g
carect arect vdda 0.1p
iaservo aservo 0 20n
raservo aservo 0 10g
caservo aservo 0 0.1p
vma aout nload 0
vma2 aout2 nload 0

* zero input
xz vdda 0 z1 z2 zout zout2 zrect zservo rectifier
iz1 vdda z1 dc 150n
rz1 z1 vdda 10g
cz1 z1 vdda 0.1p
iz2 vdda z2 dc 150n
rz2 z2 vdda 10g
cz2 z2 vdda 0.1p
izrect vdda zrect 10n
rzrect zrect vdda 10g
czrect zrect vdda 0.1p
izservo zservo 0 20n
rzservo zservo 0 10g
czservo zservo 0 0.1p
vmz zout nload 0
vmz2 zout2 nload 0

* 10 mV level: 30 nA peak of I1 - I2
xb vdda 0 b1 b2 bout bout2 brect bservo rectifier
ib1 vdda b1 dc 150n sin(150n 15n 125k)
rb1 b1 vdda 10g
cb1 b1 vdda 0.1p
ib2 vdda b2 dc 150n sin(150n -15n 125k)
rb2 b2 vdda 10g
cb2 b2 vdda 0.1p
ibrect vdda brect 10n
rbrect brect vdda 10g
cbrect brect vdda 0.1p
ibservo bservo 0 20n
rbservo bservo 0 10g
cbservo bservo 0 0.1p
vmb bout nload 0
vmb2 bout2 nload 0

.save i(vma) i(vma2) i(vmb) i(vmb2) i(vmz)
.tran 10n 400u 0 20n

.control
run
meas tran avg_a avg i(vma) from=320u to=400u
meas tran avg_a2 avg i(vma2) from=320u to=400u
meas tran avg_b avg i(vmb) from=320u to=400u
meas tran avg_b2 avg i(vmb2) from=320u to=400u
meas tran avg_z avg i(vmz) from=320u to=400u
let rect_idle_na = avg_z*1e9
let rect_avg_4mv_na = avg_a*1e9
let rect_ideal_4mv_na = 2/pi*12
let rect_ratio_4mv = rect_avg_4mv_na/rect_ideal_4mv_na
let rect_copy_4mv_na = avg_a2*1e9
let rect_avg_10mv_na = avg_b*1e9
let rect_ideal_10mv_na = 2/pi*30
let rect_ratio_10mv = rect_avg_10mv_na/rect_ideal_10mv_na
let rect_copy_10mv_na = avg_b2*1e9
echo "rect_idle_na = $&rect_idle_na"
echo "rect_avg_4mv_na = $&rect_avg_4mv_na"
echo "rect_ideal_4mv_na = $&rect_ideal_4mv_na"
echo "rect_ratio_4mv = $&rect_ratio_4mv"
echo "rect_copy_4mv_na = $&rect_copy_4mv_na"
echo "rect_avg_10mv_na = $&rect_avg_10mv_na"
echo "rect_ideal_10mv_na = $&rect_ideal_10mv_na"
echo "rect_ratio_10mv = $&rect_ratio_10mv"
echo "rect_copy_10mv_na = $&rect_copy_10mv_na"
.endc
.end
