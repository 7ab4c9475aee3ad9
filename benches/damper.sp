damper loading, ring-down and switching kick

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/gm_pair.spice
.include ../build/xschem/damper.spice
.include damp_flag.spice
.options num_threads=1
* Loosen abstol to 1 pA, far below the pair's currents, because with ten tanks in one deck the
* transient stops at 0.2 ns under 10 fA.
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 abstol=1e-12

vdda vdda 0 {vdd}

* drive one pin in AC, hold the other
.subckt loading vdda params: vcm=0.3 ac_lcp=1 ac_lcn=0
vlcp lcp 0 dc {vcm} ac {ac_lcp}
vlcn lcn 0 dc {vcm} ac {ac_lcn}
xdamper vdda 0 lcp lcn 0 damper
.ends

* drive tank, pair and damper with a burst
.subckt station vdda damp lcp lcn sense params: amplitude=0 stop=1 vcm=0.3
bemf lcn emf v = {amplitude/20}*sin(2*pi*125k*time)*(time < {stop} ? 1 : 0)
lcoil emf coil 2.7m
rcoil coil lcp 106
ctank lcp lcn 600p
vcm vcmsrc 0 {vcm}
rcm vcmsrc lcn 1meg
xccm lcn 0 cap_cmim w=36u l=36u m=1
itail vdda tail 300n
rtail tail vdda 10g
ctail tail vdda 0.1p
xpair vdda 0 lcp lcn i1 i2 tail gm_pair
vi1 i1 0 0.2
vi2 i2 0 0.2
bsense sense 0 v = 1e4*(i(vi1) - i(vi2))
vgate damp gate 0
xdamper vdda 0 lcp lcn gate damper

* Integrate the gate current on 1 pF, because meas integ over the saved steps misreads the 10 ns edges.
fcharge 0 charge vgate 1
ccharge charge 0 1p
.ends

* load the pins with damp low
xlcp21 vdda loading vcm=0.21 ac_lcp=1 ac_lcn=0
xlcn21 vdda loading vcm=0.21 ac_lcp=0 ac_lcn=1
xlcp38 vdda loading vcm=0.38 ac_lcp=1 ac_lcn=0
xlcn38 vdda loading vcm=0.38 ac_lcp=0 ac_lcn=1

* ring down after 300 us bursts on the flag
xr300v21 vdda dr300v21 pr300v21 nr300v21 sr300v21 station amplitude=0.3 stop=300u vcm=0.21
xf300v21 vdda sr300v21 dr300v21 damp_flag
xr100v21 vdda dr100v21 pr100v21 nr100v21 sr100v21 station amplitude=0.1 stop=300u vcm=0.21
xf100v21 vdda sr100v21 dr100v21 damp_flag
xr300v38 vdda dr300v38 pr300v38 nr300v38 sr300v38 station amplitude=0.3 stop=300u vcm=0.38
xf300v38 vdda sr300v38 dr300v38 damp_flag
xr100v38 vdda dr100v38 pr100v38 nr100v38 sr100v38 station amplitude=0.1 stop=300u vcm=0.38
xf100v38 vdda sr100v38 dr100v38 damp_flag

* switch damp at tank zero crossings
* Give each 10 ns edge a point every 1 ns, so that ngspice steps through it.
vdamp dsw 0 pwl(0 0
+ 261.995u {0.0*vdd} 261.996u {0.1*vdd} 261.997u {0.2*vdd} 261.998u {0.3*vdd} 261.999u {0.4*vdd} 262.000u {0.5*vdd} 262.001u {0.6*vdd} 262.002u {0.7*vdd} 262.003u {0.8*vdd} 262.004u {0.9*vdd} 262.005u {1.0*vdd}
+ 421.995u {1.0*vdd} 421.996u {0.9*vdd} 421.997u {0.8*vdd} 421.998u {0.7*vdd} 421.999u {0.6*vdd} 422.000u {0.5*vdd} 422.001u {0.4*vdd} 422.002u {0.3*vdd} 422.003u {0.2*vdd} 422.004u {0.1*vdd} 422.005u {0.0*vdd})
xk0v21 vdda dsw pk0v21 nk0v21 sk0v21 station amplitude=0 vcm=0.21
xk10v21 vdda dsw pk10v21 nk10v21 sk10v21 station amplitude=0.01 vcm=0.21
xk300v21 vdda dsw pk300v21 nk300v21 sk300v21 station amplitude=0.3 vcm=0.21
xk0v38 vdda dsw pk0v38 nk0v38 sk0v38 station amplitude=0 vcm=0.38
xk10v38 vdda dsw pk10v38 nk10v38 sk10v38 station amplitude=0.01 vcm=0.38
xk300v38 vdda dsw pk300v38 nk300v38 sk300v38 station amplitude=0.3 vcm=0.38

.csparam supply={vdd}
.save v(pr300v21) v(nr300v21) v(pr100v21) v(nr100v21) v(pr300v38) v(nr300v38) v(pr100v38) v(nr100v38)
.save v(dr300v21) v(dr100v21) v(dr300v38) v(dr100v38)
.save v(xr300v21.xdamper.tap) v(xr100v21.xdamper.tap) v(xr300v38.xdamper.tap) v(xr100v38.xdamper.tap)
.save v(pk0v21) v(nk0v21) v(pk10v21) v(nk10v21) v(pk300v21) v(nk300v21)
.save v(pk0v38) v(nk0v38) v(pk10v38) v(nk10v38) v(pk300v38) v(nk300v38)
.save v(sk0v21) v(sk0v38)
.save v(xk0v21.charge) v(xk10v21.charge) v(xk300v21.charge)
.save v(xk0v38.charge) v(xk10v38.charge) v(xk300v38.charge)
.save i(v.xlcp21.vlcp) i(v.xlcn21.vlcn) i(v.xlcp38.vlcp) i(v.xlcn38.vlcn)

.control
* measure each pin's loading at 125 kHz
ac lin 1 125k 125k
foreach pin lcp lcn
  let r_worst = 1e9
  let c_worst = 0
  foreach vcm 21 38
    let admittance = -i(v.x{$pin}{$vcm}.v{$pin})
    let r_mohm = 1e-6/real(admittance)
    let c_pf = 1e12*imag(admittance)/(2*pi*125k)
    echo "$pin at vcm 0.$vcm V: $&r_mohm Mohm, $&c_pf pF"
    if r_mohm < r_worst
      let r_worst = r_mohm
    end
    if c_pf > c_worst
      let c_worst = c_pf
    end
  end
  echo "off_r_{$pin}_mohm = $&r_worst"
  echo "off_c_{$pin}_pf = $&c_worst"
end

tran 20n 560u 0 20n
set threshold = 2.85m
let half_supply = 0.5*supply

* time the ring-down to 2.85 mV
let switch_share_pct = 0
foreach level 300 100
  let ring_worst = 0
  let peak_worst = 0
  let release_worst = 0
  foreach vcm v21 v38
    let tank = abs(v(pr{$level}{$vcm}) - v(nr{$level}{$vcm}))
    let damp = v(dr{$level}{$vcm})
    let ring_end = 1e3
    let release = 1e3
    meas tran ring_end when tank=$threshold cross=last from=300u
    meas tran peak max tank from=292u to=300u
    meas tran release when damp=$&half_supply fall=last
    let switch = abs(v(xr{$level}{$vcm}.xdamper.tap) - v(nr{$level}{$vcm}))
    meas tran switch_peak max switch from=250u to=300u
    meas tran tank_peak max tank from=250u to=300u
    if 100*switch_peak/tank_peak > switch_share_pct
      let switch_share_pct = 100*switch_peak/tank_peak
    end
    let ring_us = (ring_end - 300u)*1e6
    let peak_mv = peak*1e3
    let release_us = (release - 300u)*1e6
    echo "$level mV, vcm $vcm: tank $&peak_mv mV at the field's end, ring-down $&ring_us us, release $&release_us us"
    if ring_us > ring_worst
      let ring_worst = ring_us
    end
    if peak_mv > peak_worst
      let peak_worst = peak_mv
    end
    if release_us > release_worst
      let release_worst = release_us
    end
  end
  echo "ring_{$level}mv_us = $&ring_worst"
  echo "peak_{$level}mv_mv = $&peak_worst"
  echo "release_{$level}mv_us = $&release_worst"
end
echo "switch_share_pct = $&switch_share_pct"

* measure each edge's tank step and gate charge
* The step is the tank 40 ns after the edge less a line through the tank 80 and 40 ns before it.
let rise = 262u
let fall = 422u
foreach edge rise fall
  let edge_time = $edge
  let before2 = edge_time - 80n
  let before1 = edge_time - 40n
  let after = edge_time + 40n
  let window_start = edge_time - 20n
  let window_end = edge_time + 100n
  foreach level 0 10 300
    let step_worst = 0
    let kick_worst = 0
    foreach vcm v21 v38
      let tank = v(pk{$level}{$vcm}) - v(nk{$level}{$vcm})
      let gate = v(xk{$level}{$vcm}.charge)
      meas tran tank_before2 find tank at=$&before2
      meas tran tank_before1 find tank at=$&before1
      meas tran tank_after find tank at=$&after
      meas tran gate_before find gate at=$&window_start
      meas tran gate_after find gate at=$&window_end
      let step_uv = abs(tank_after - 3*tank_before1 + 2*tank_before2)*1e6
      let kick_fc = abs(gate_after - gate_before)*1e3
      echo "$edge at $level mV, vcm $vcm: step $&step_uv uV, gate charge $&kick_fc fC"
      if step_uv > step_worst
        let step_worst = step_uv
      end
      if kick_fc > kick_worst
        let kick_worst = kick_fc
      end
    end
    echo "step_{$edge}_{$level}mv_uv = $&step_worst"
    echo "kick_{$edge}_{$level}mv_fc = $&kick_worst"
  end
end

* find the ringing after the edges at rest
let rest_peak_uv = 0
let rest_pair_na = 0
foreach vcm v21 v38
  let tank = abs(v(pk0{$vcm}) - v(nk0{$vcm}))
  let pair = abs(v(sk0{$vcm}))
  meas tran tank_rest max tank from=261u to=560u
  meas tran pair_rest max pair from=261u to=560u
  if tank_rest*1e6 > rest_peak_uv
    let rest_peak_uv = tank_rest*1e6
  end
  if pair_rest*1e5 > rest_pair_na
    let rest_pair_na = pair_rest*1e5
  end
end
echo "rest_peak_uv = $&rest_peak_uv"
echo "rest_pair_na = $&rest_pair_na"
.endc
.end
