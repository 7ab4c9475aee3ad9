* squarer drive loops, phase margins at Iin of 5, 12, 40 and 100 nA
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/squarer.spice
.include ../build/xschem/lp_filter.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14
.param current=5n

* Each loop gain comes from Blackman's formula T = Z0/Z - 1 at the loop's input port.
* Z0 is the same port on a twin whose loop is cut in AC by 1 F on the gate node that the
* loop drives. Port iin tests the a loop, iref the b loop and iin2 the s34 loop.
* The signal inputs get no 0.1 pF across their sources, which would add to the loops' own compensation.
vdd vdda 0 {vdd}

* closed squarer, AC probe on iin
ia_closed_in vdda a_closed_in {current}
ra_closed_in vdda a_closed_in 10g
ia_closed_in2 vdda a_closed_in2 {current}
ra_closed_in2 vdda a_closed_in2 10g
ia_closed_ref vdda a_closed_ref 10n
ra_closed_ref vdda a_closed_ref 10g
ca_closed_ref vdda a_closed_ref 0.1p
ia_closed_bias vdda a_closed_bias 10n
ra_closed_bias vdda a_closed_bias 10g
ca_closed_bias vdda a_closed_bias 0.1p
xa_closed vdda 0 a_closed_in a_closed_in2 a_closed_ref a_closed_out a_closed_bias squarer
xa_closed_filter vdda 0 a_closed_out a_closed_e a_closed_mon lp_filter
ia_closed_standing a_closed_out 0 1n
va_closed_e a_closed_e 0 0.3
va_closed_mon a_closed_mon 0 0.6
ia_closed_probe 0 a_closed_in dc 0 ac 1

* twin with the a loop cut
ia_cut_in vdda a_cut_in {current}
ra_cut_in vdda a_cut_in 10g
ia_cut_in2 vdda a_cut_in2 {current}
ra_cut_in2 vdda a_cut_in2 10g
ia_cut_ref vdda a_cut_ref 10n
ra_cut_ref vdda a_cut_ref 10g
ca_cut_ref vdda a_cut_ref 0.1p
ia_cut_bias vdda a_cut_bias 10n
ra_cut_bias vdda a_cut_bias 10g
ca_cut_bias vdda a_cut_bias 0.1p
xa_cut vdda 0 a_cut_in a_cut_in2 a_cut_ref a_cut_out a_cut_bias squarer
xa_cut_filter vdda 0 a_cut_out a_cut_e a_cut_mon lp_filter
ia_cut_standing a_cut_out 0 1n
va_cut_e a_cut_e 0 0.3
va_cut_mon a_cut_mon 0 0.6
ia_cut_probe 0 a_cut_in dc 0 ac 1
ca_cut_cut xa_cut.a 0 1

* closed squarer, AC probe on iref
ib_closed_in vdda b_closed_in {current}
rb_closed_in vdda b_closed_in 10g
ib_closed_in2 vdda b_closed_in2 {current}
rb_closed_in2 vdda b_closed_in2 10g
ib_closed_ref vdda b_closed_ref 10n
rb_closed_ref vdda b_closed_ref 10g
cb_closed_ref vdda b_closed_ref 0.1p
ib_closed_bias vdda b_closed_bias 10n
rb_closed_bias vdda b_closed_bias 10g
cb_closed_bias vdda b_closed_bias 0.1p
xb_closed vdda 0 b_closed_in b_closed_in2 b_closed_ref b_closed_out b_closed_bias squarer
xb_closed_filter vdda 0 b_closed_out b_closed_e b_closed_mon lp_filter
ib_closed_standing b_closed_out 0 1n
vb_closed_e b_closed_e 0 0.3
vb_closed_mon b_closed_mon 0 0.6
ib_closed_probe 0 b_closed_ref dc 0 ac 1

* twin with the b loop cut
ib_cut_in vdda b_cut_in {current}
rb_cut_in vdda b_cut_in 10g
ib_cut_in2 vdda b_cut_in2 {current}
rb_cut_in2 vdda b_cut_in2 10g
ib_cut_ref vdda b_cut_ref 10n
rb_cut_ref vdda b_cut_ref 10g
cb_cut_ref vdda b_cut_ref 0.1p
ib_cut_bias vdda b_cut_bias 10n
rb_cut_bias vdda b_cut_bias 10g
cb_cut_bias vdda b_cut_bias 0.1p
xb_cut vdda 0 b_cut_in b_cut_in2 b_cut_ref b_cut_out b_cut_bias squarer
xb_cut_filter vdda 0 b_cut_out b_cut_e b_cut_mon lp_filter
ib_cut_standing b_cut_out 0 1n
vb_cut_e b_cut_e 0 0.3
vb_cut_mon b_cut_mon 0 0.6
ib_cut_probe 0 b_cut_ref dc 0 ac 1
cb_cut_cut xb_cut.b 0 1

* closed squarer, AC probe on iin2
is_closed_in vdda s_closed_in {current}
rs_closed_in vdda s_closed_in 10g
is_closed_in2 vdda s_closed_in2 {current}
rs_closed_in2 vdda s_closed_in2 10g
is_closed_ref vdda s_closed_ref 10n
rs_closed_ref vdda s_closed_ref 10g
cs_closed_ref vdda s_closed_ref 0.1p
is_closed_bias vdda s_closed_bias 10n
rs_closed_bias vdda s_closed_bias 10g
cs_closed_bias vdda s_closed_bias 0.1p
xs_closed vdda 0 s_closed_in s_closed_in2 s_closed_ref s_closed_out s_closed_bias squarer
xs_closed_filter vdda 0 s_closed_out s_closed_e s_closed_mon lp_filter
is_closed_standing s_closed_out 0 1n
vs_closed_e s_closed_e 0 0.3
vs_closed_mon s_closed_mon 0 0.6
is_closed_probe 0 s_closed_in2 dc 0 ac 1

* twin with the s34 loop cut
is_cut_in vdda s_cut_in {current}
rs_cut_in vdda s_cut_in 10g
is_cut_in2 vdda s_cut_in2 {current}
rs_cut_in2 vdda s_cut_in2 10g
is_cut_ref vdda s_cut_ref 10n
rs_cut_ref vdda s_cut_ref 10g
cs_cut_ref vdda s_cut_ref 0.1p
is_cut_bias vdda s_cut_bias 10n
rs_cut_bias vdda s_cut_bias 10g
cs_cut_bias vdda s_cut_bias 0.1p
xs_cut vdda 0 s_cut_in s_cut_in2 s_cut_ref s_cut_out s_cut_bias squarer
xs_cut_filter vdda 0 s_cut_out s_cut_e s_cut_mon lp_filter
is_cut_standing s_cut_out 0 1n
vs_cut_e s_cut_e 0 0.3
vs_cut_mon s_cut_mon 0 0.6
is_cut_probe 0 s_cut_in2 dc 0 ac 1
cs_cut_cut xs_cut.g3 0 1

.control
* A missing crossing leaves the margin at 0, which fails the row
set worst = 1e9
foreach level 5n 12n 40n 100n
  alterparam current = $level
  reset
  ac dec 20 1k 1g
  let ta = v(a_cut_in)/v(a_closed_in) - 1
  let tb = v(b_cut_ref)/v(b_closed_ref) - 1
  let ts = v(s_cut_in2)/v(s_closed_in2) - 1
  let ma = abs(ta)
  let mb = abs(tb)
  let ms = abs(ts)
  let pa = 180 + cph(ta)*180/pi
  let pb = 180 + cph(tb)*180/pi
  let ps = 180 + cph(ts)*180/pi
  let pm_a = 0
  let pm_b = 0
  let pm_s = 0
  let fc_a = 0
  meas ac pm_a find pa when ma=1 cross=last
  meas ac pm_b find pb when mb=1 cross=last
  meas ac pm_s find ps when ms=1 cross=last
  meas ac fc_a when ma=1 cross=last
  let pm_a = pm_a - 360*floor((pm_a + 180)/360)
  let pm_b = pm_b - 360*floor((pm_b + 180)/360)
  let pm_s = pm_s - 360*floor((pm_s + 180)/360)
  echo "Iin $level: a loop $&pm_a deg (crossover $&fc_a Hz), b loop $&pm_b deg, s34 loop $&pm_s deg"
  if pm_a < $worst
    set worst = "$&pm_a"
  end
  if pm_b < $worst
    set worst = "$&pm_b"
  end
  if pm_s < $worst
    set worst = "$&pm_s"
  end
end
echo "pm_square_deg = $worst"
.endc
.end
