* squarer gain at 125 kHz, full-wave rectified input at Iref 10 nA
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/squarer.spice
.include ../build/xschem/lp_filter.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14
.param peak=12n

* supply
vdd vdda 0 {vdd}

* both inputs carry |I1 - I2| of a 125 kHz carrier, as the rectifier's mirrors deliver it
bin vdda sense i = {peak} * abs(sin(2 * pi * 125k * time))
rin vdda sense 10g
vsense sense iin 0
bin2 vdda sense2 i = {peak} * abs(sin(2 * pi * 125k * time))
rin2 vdda sense2 10g
vsense2 sense2 iin2 0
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
save i(vsense) i(vsense2) i(vam)
foreach level 5n 12n 30n
  alterparam peak = $level
  reset
  tran 20n 400u 0 20n

  * Average over ten carrier cycles after 320 us, when s12 and the drive loops have settled
  let product = i(vsense) * i(vsense2) / 10n
  meas tran ideal avg product from=320u to=400u
  meas tran delivered avg i(vam) from=320u to=400u
  let ratio = -delivered / ideal
  echo "dynamic_gain_$level = $&ratio"
end
.endc
.end
