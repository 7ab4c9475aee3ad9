rectifier loop and offset servo phase margins

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/rectifier.spice
.include ../build/xschem/rect_mirror.spice
.options num_threads=1


* supplies and load
vdda vdda 0 {vdd}
vload nload 0 0.45
vhold hold 0 0.8

* The servo node c is held through a huge inductor at its zero-input level, so that
* a DC offset stays in the output devices while every loop stays closed above 1 Hz.
* A missed crossing prints a margin of 0.
* The sinks bound the sourced half near 60 nA, so -50 nA is the largest sourced offset
* that keeps loop gain. The limiter on MA softens the sunk half from about 80 nA but
* leaves it loop gain at 300 nA.
* Each loop gain comes from Blackman's formula T = Z0/Z - 1 at a port. Z0 is the
* same port with the loop cut in AC by 1 F on nodes that carry no DC current.

* rectifier loop, port i1

xrc vdda 0 rc1 rc2 rcrect rcservo xrcgp xrcgn xrcfd rectifier
xrcm vdda 0 rc1 xrcgp rc1 xrcgn xrcfd xrcfd rcout rcout2 rect_mirror
irc1 vdda rc1 dc 150n
rrc1 rc1 vdda 10g
crc1 rc1 vdda 0.1p
irc2 vdda rc2 dc 150n
rrc2 rc2 vdda 10g
crc2 rc2 vdda 0.1p
ircrect vdda rcrect 10n
rrcrect rcrect vdda 10g
crcrect rcrect vdda 0.1p
ircservo rcservo 0 20n
rrcservo rcservo 0 10g
crcservo rcservo 0 0.1p
vrcm rcout nload 0
vrcm2 rcout2 nload 0
rrchold xrc.c rchl 1e15
lrchold rchl hold 1e9
irctest 0 rc1 dc 0 ac 1
xro vdda 0 ro1 ro2 rorect roservo xrogp xrogn xrofd rectifier
xrom vdda 0 ro1 xrogp ro1 xrogn xrofd xrofd roout roout2 rect_mirror
iro1 vdda ro1 dc 150n
rro1 ro1 vdda 10g
cro1 ro1 vdda 0.1p
iro2 vdda ro2 dc 150n
rro2 ro2 vdda 10g
cro2 ro2 vdda 0.1p
irorect vdda rorect 10n
rrorect rorect vdda 10g
crorect rorect vdda 0.1p
iroservo roservo 0 20n
rroservo roservo 0 10g
croservo roservo 0 0.1p
vrom roout nload 0
vrom2 roout2 nload 0
rrohold xro.c rohl 1e15
lrohold rohl hold 1e9
irotest 0 ro1 dc 0 ac 1
crogn xrogn 0 1
crogp xrogp 0 1
* servo loop, port c

xsc vdda 0 sc1 sc2 screct scservo xscgp xscgn xscfd rectifier
xscm vdda 0 sc1 xscgp sc1 xscgn xscfd xscfd scout scout2 rect_mirror
isc1 vdda sc1 dc 150n
rsc1 sc1 vdda 10g
csc1 sc1 vdda 0.1p
isc2 vdda sc2 dc 150n
rsc2 sc2 vdda 10g
csc2 sc2 vdda 0.1p
iscrect vdda screct 10n
rscrect screct vdda 10g
cscrect screct vdda 0.1p
iscservo scservo 0 20n
rscservo scservo 0 10g
cscservo scservo 0 0.1p
vscm scout nload 0
vscm2 scout2 nload 0
rschold xsc.c schl 1e15
lschold schl hold 1e9
isctest 0 xsc.c dc 0 ac 1
xso vdda 0 so1 so2 sorect soservo xsogp xsogn xsofd rectifier
xsom vdda 0 so1 xsogp so1 xsogn xsofd xsofd soout soout2 rect_mirror
iso1 vdda so1 dc 150n
rso1 so1 vdda 10g
cso1 so1 vdda 0.1p
iso2 vdda so2 dc 150n
rso2 so2 vdda 10g
cso2 so2 vdda 0.1p
isorect vdda sorect 10n
rsorect sorect vdda 10g
csorect sorect vdda 0.1p
isoservo soservo 0 20n
rsoservo soservo 0 10g
csoservo soservo 0 0.1p
vsom soout nload 0
vsom2 soout2 nload 0
rsohold xso.c sohl 1e15
lsohold sohl hold 1e9
isotest 0 xso.c dc 0 ac 1
cfso1 so1 0 1
cfso2 so2 0 1
.control
* find the zero-input level of the servo node
op
let vc0 = v(xrc.c)
alter vhold dc = $&vc0
alter rrchold = 1
alter rrohold = 1
alter rschold = 1
alter rsohold = 1

set worst_rect = 1e9
set worst_servo = 1e9
foreach offset 1 -1 5 -5 40 -40 55 -55 300 -50
  let ip = 150e-9 + $offset*0.5e-9
  let im = 150e-9 - $offset*0.5e-9
  alter irc1 dc = $&ip
  alter irc2 dc = $&im
  alter iro1 dc = $&ip
  alter iro2 dc = $&im
  alter isc1 dc = $&ip
  alter isc2 dc = $&im
  alter iso1 dc = $&ip
  alter iso2 dc = $&im
  ac dec 20 1 100meg
  let trect = v(ro1)/v(rc1) - 1
  let tservo = v(xso.c)/v(xsc.c) - 1
  let mrect = abs(trect)
  let prect = 180 + cph(trect)*180/pi
  let mservo = abs(tservo)
  let pservo = 180 + cph(tservo)*180/pi
  let pm = 0
  meas ac pm find prect when mrect=1 cross=last
  meas ac fu when mrect=1 cross=last
  echo "offset $offset nA: rectifier phase margin $&pm deg at $&fu Hz"
  if pm < $worst_rect
    set worst_rect = "$&pm"
  end
  let pms = 0
  meas ac pms find pservo when mservo=1 cross=last
  meas ac fus when mservo=1 cross=last
  echo "offset $offset nA: servo phase margin $&pms deg at $&fus Hz"
  if abs($offset) < 6
    if pms < $worst_servo
      set worst_servo = "$&pms"
    end
  end
end
echo "pm_rect_deg = $worst_rect"
echo "pm_servo_deg = $worst_servo"
.endc
.end
