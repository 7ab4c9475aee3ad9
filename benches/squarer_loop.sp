* squarer drive loops, phase margins at Iin of 5 and 40 nA
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/squarer.spice
.include ../build/xschem/lp_filter.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14
.param current=5n

* Each loop gain comes from Blackman's formula T = Z0/Z - 1 at the loop's input port.
* Z0 is the same port on a twin whose loop is cut in AC by 1 F on a gate node that
* carries no DC current. Port iin tests the a loop, iin2 the s34 loop.
vdd vdda 0 {vdd}

* closed squarer, AC probe on iin
iclosed_in vdda closed_in {current}
rclosed_in vdda closed_in 10g
iclosed_in2 vdda closed_in2 {current}
rclosed_in2 vdda closed_in2 10g
iclosed_ref vdda closed_ref 10n
rclosed_ref vdda closed_ref 10g
iclosed_bias vdda closed_bias 10n
rclosed_bias vdda closed_bias 10g
xclosed vdda 0 closed_in closed_in2 closed_ref closed_out closed_bias squarer
xclosed_filter vdda 0 closed_out closed_e closed_mon lp_filter
iclosed_standing closed_out 0 1n
vclosed_e closed_e 0 0.3
vclosed_mon closed_mon 0 0.6
iprobe_closed 0 closed_in dc 0 ac 1

* twin with the a loop cut
icut_in vdda cut_in {current}
rcut_in vdda cut_in 10g
icut_in2 vdda cut_in2 {current}
rcut_in2 vdda cut_in2 10g
icut_ref vdda cut_ref 10n
rcut_ref vdda cut_ref 10g
icut_bias vdda cut_bias 10n
rcut_bias vdda cut_bias 10g
xcut vdda 0 cut_in cut_in2 cut_ref cut_out cut_bias squarer
xcut_filter vdda 0 cut_out cut_e cut_mon lp_filter
icut_standing cut_out 0 1n
vcut_e cut_e 0 0.3
vcut_mon cut_mon 0 0.6
iprobe_cut 0 cut_in dc 0 ac 1
ccut xcut.a 0 1

* closed squarer, AC probe on iin2
isclosed_in vdda sclosed_in {current}
rsclosed_in vdda sclosed_in 10g
isclosed_in2 vdda sclosed_in2 {current}
rsclosed_in2 vdda sclosed_in2 10g
isclosed_ref vdda sclosed_ref 10n
rsclosed_ref vdda sclosed_ref 10g
isclosed_bias vdda sclosed_bias 10n
rsclosed_bias vdda sclosed_bias 10g
xsclosed vdda 0 sclosed_in sclosed_in2 sclosed_ref sclosed_out sclosed_bias squarer
xsclosed_filter vdda 0 sclosed_out sclosed_e sclosed_mon lp_filter
isclosed_standing sclosed_out 0 1n
vsclosed_e sclosed_e 0 0.3
vsclosed_mon sclosed_mon 0 0.6
isprobe_closed 0 sclosed_in2 dc 0 ac 1

* twin with the s34 loop cut
iscut_in vdda scut_in {current}
rscut_in vdda scut_in 10g
iscut_in2 vdda scut_in2 {current}
rscut_in2 vdda scut_in2 10g
iscut_ref vdda scut_ref 10n
rscut_ref vdda scut_ref 10g
iscut_bias vdda scut_bias 10n
rscut_bias vdda scut_bias 10g
xscut vdda 0 scut_in scut_in2 scut_ref scut_out scut_bias squarer
xscut_filter vdda 0 scut_out scut_e scut_mon lp_filter
iscut_standing scut_out 0 1n
vscut_e scut_e 0 0.3
vscut_mon scut_mon 0 0.6
isprobe_cut 0 scut_in2 dc 0 ac 1
cscut xscut.g3 0 1

.control
set worst = 1e9
foreach level 5n 40n
  alterparam current = $level
  reset
  ac dec 20 10 1g
  let ta = v(cut_in)/v(closed_in) - 1
  let ts = v(scut_in2)/v(sclosed_in2) - 1
  let ma = abs(ta)
  let pa = 180 + cph(ta)*180/pi
  let ms = abs(ts)
  let ps = 180 + cph(ts)*180/pi
  meas ac pm_a find pa when ma=1 cross=last
  meas ac pm_s find ps when ms=1 cross=last
  echo "Iin $level: a loop $&pm_a deg, s34 loop $&pm_s deg"
  if pm_a < $worst
    set worst = "$&pm_a"
  end
  if pm_s < $worst
    set worst = "$&pm_s"
  end
end
echo "pm_square_deg = $worst"
.endc
.end
