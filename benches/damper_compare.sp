ring-down with no damper, a switched damper and an AGC

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/gm_pair.spice
.include damp_flag.spice
.options num_threads=1
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-14

* Run the deck by hand. It stands at tt, 1.2 V and ngspice's default of 27 C.
vdda vdda 0 1.2

* drive tank and pair with a 300 us burst
.subckt front vdda lcp lcn tail sense params: amplitude=0.3
bemf lcn emf v = {amplitude/20}*sin(2*pi*125k*time)*(time < 300u ? 1 : 0)
lcoil emf coil 2.7m
rcoil coil lcp 106
ctank lcp lcn 600p
vcm vcmsrc 0 0.3
rcm vcmsrc lcn 1meg
xccm lcn 0 cap_cmim w=36u l=36u m=1
xpair vdda 0 lcp lcn i1 i2 tail gm_pair
vi1 i1 0 0.2
vi2 i2 0 0.2
bsense sense 0 v = 1e4*(i(vi1) - i(vi2))
.ends

* cut the tail to 30 nA while damp is high
.subckt agc_tail vdda tail damp
btail vdda tail i = 300n - 270n*v(damp)/v(vdda)
rtail tail vdda 10g
ctail tail vdda 0.1p
.ends

* hold the tail at 300 nA
.subckt fixed_tail vdda tail
itail vdda tail 300n
rtail tail vdda 10g
ctail tail vdda 0.1p
.ends

.model ideal_switch sw vt=0.6 vh=0.1 ron=1 roff=1e12

* (a) no damper
xa300 vdda pa300 na300 ta300 sa300 front amplitude=0.3
xta300 vdda ta300 fixed_tail
xa100 vdda pa100 na100 ta100 sa100 front amplitude=0.1
xta100 vdda ta100 fixed_tail

* (b) 54 kohm through an ideal switch, on the flag
xb300 vdda pb300 nb300 tb300 sb300 front amplitude=0.3
xtb300 vdda tb300 fixed_tail
xfb300 vdda sb300 db300 damp_flag
sb300 pb300 rb300 db300 0 ideal_switch
rb300 rb300 nb300 54k
xb100 vdda pb100 nb100 tb100 sb100 front amplitude=0.1
xtb100 vdda tb100 fixed_tail
xfb100 vdda sb100 db100 damp_flag
sb100 pb100 rb100 db100 0 ideal_switch
rb100 rb100 nb100 54k

* (c) AGC on the flag
xc300 vdda pc300 nc300 tc300 sc300 front amplitude=0.3
xtc300 vdda tc300 dc300 agc_tail
xfc300 vdda sc300 dc300 damp_flag
xc100 vdda pc100 nc100 tc100 sc100 front amplitude=0.1
xtc100 vdda tc100 dc100 agc_tail
xfc100 vdda sc100 dc100 damp_flag

* (c) AGC, held on from 20 us to the end
vhold dh 0 pwl(0 0 20u 0 20.01u 1.2)
xh300 vdda ph300 nh300 th300 sh300 front amplitude=0.3
xth300 vdda th300 dh agc_tail
xh100 vdda ph100 nh100 th100 sh100 front amplitude=0.1
xth100 vdda th100 dh agc_tail

.save v(pa300) v(na300) v(pa100) v(na100) v(pb300) v(nb300) v(pb100) v(nb100)
.save v(sa300) v(sa100) v(sb300) v(sb100) v(sc300) v(sc100) v(sh300) v(sh100)
.save v(pc300) v(nc300) v(pc100) v(nc100) v(ph300) v(nh300) v(ph100) v(nh100)
.save v(db300) v(db100) v(dc300) v(dc100)
.tran 20n 700u 0 20n

.control
run
set threshold = 2.85m

* take the pair current at 2.85 mV from the undamped ring-down
let tank_a100 = abs(v(pa100) - v(na100))
meas tran ta100 when tank_a100=$threshold cross=last from=300u
let window_start = ta100 - 8u
meas tran tank_last max tank_a100 from=$&window_start to=$&ta100
let pair_a100 = abs(v(sa100))
meas tran pair_last max pair_a100 from=$&window_start to=$&ta100
let pair_threshold = pair_last*2.85m/tank_last
let pair_threshold_na = pair_threshold*1e5
echo "pair_threshold_na = $&pair_threshold_na"

* time tank and pair from the field's end
foreach case a300 a100 b300 b100 c300 c100 h300 h100
  let tank = abs(v(p{$case}) - v(n{$case}))
  let pair = abs(v(s{$case}))
  let tank_end = 1e3
  let pair_end = 1e3
  meas tran tank_end when tank=$threshold cross=last from=300u
  let tank_us = (tank_end - 300u)*1e6
  meas tran pair_end when pair=$&pair_threshold cross=last from=300u
  let pair_us = (pair_end - 300u)*1e6
  meas tran tank_peak max tank from=290u to=300u
  meas tran pair_peak max pair from=250u to=300u
  let tank_peak_mv = tank_peak*1e3
  let pair_peak_na = pair_peak*1e5
  echo "tank_peak_mv_$case = $&tank_peak_mv"
  echo "pair_peak_na_$case = $&pair_peak_na"
  echo "tank_us_$case = $&tank_us"
  echo "pair_us_$case = $&pair_us"
end

* check the flag during and after the burst
foreach case b300 b100 c300 c100
  let damp = v(d{$case})
  let damp_min = 1e9
  let release = 1e3
  meas tran damp_min min damp from=50u to=300u
  meas tran release when damp=0.6 fall=last
  let release_us = (release - 300u)*1e6
  echo "damp_min_burst_v_$case = $&damp_min"
  echo "release_us_$case = $&release_us"
end
.endc
.end
