* drawn core law, dc sweep of Iin through the output mirrors at Iref 10 nA
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/squarer.spice
.include ../build/xschem/rect_mirror.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14

* supply
vdd vdda 0 {vdd}

* The sourced half carries the sweep. Its gate line is tied to its drain, which stands in for
* the rectifier's buffer at DC. The sunk half idles as two diodes.
iin da 0 dc 10n
rin da 0 10g
cin da 0 0.1p
vga ga da 0
vgb gb db 0
vgf gf fd 0
xmirror vdda 0 da ga db gb fd gf sense iin2 rect_mirror
vsense sense iin 0

* bias currents from the bias generator's cascoded outputs
iref vdda iref 10n
rref vdda iref 10g
cref vdda iref 0.1p
ibsq vdda ibsq 10n
rbsq vdda ibsq 10g
cbsq vdda ibsq 0.1p

* load: the filter's pmos diode with its standing current
vam iout iout_filter 0
xsq vdda 0 iin iin2 iref iout ibsq squarer
xload iout_filter iout_filter vdda vdda sg13_lv_pmos w=20u l=2u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u
iblp iout_filter 0 1n

.control
dc iin 4.6n 43.3n 0.9n
let iin_meas = i(vsense)
let iout_meas = -i(vam)
wrdata law.txt iin_meas iout_meas
.endc
.end
