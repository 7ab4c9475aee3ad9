* squarer law, dc sweep of Iin at Iref 10 nA
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/squarer.spice
.include ../build/xschem/lp_filter.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14


* supply
vdd vdda 0 {vdd}

* input pair from one sweep through a pmos mirror, as the rectifier delivers it
iin drive 0 dc 10n
xdrive drive drive vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1
xcopy sense drive vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1
xcopy2 iin2 drive vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1
vsense sense iin 0
iref vdda iref 10n
rref vdda iref 10g
ibsq vdda ibsq 10n
rbsq vdda ibsq 10g

* next stage: the mirror filter with its standing current
vam iout iout_filter 0
xsq vdda 0 iin iin2 iref iout ibsq squarer
xlp vdda 0 iout_filter e iemon lp_filter
iblp iout_filter 0 1n
vmon iemon 0 0.6
ve e_load 0 0.3
vel e e_load 0

.control
dc iin 4.6n 43.3n 0.9n
let iin_meas = i(vsense)
let iout_meas = -i(vam)
wrdata law.txt iin_meas iout_meas
.endc
.end
