* receiver fixture: tank, bias source and pin loads around the front end

* PMIC bias sink through its source impedance
ibias ibias 0 50n
rbias ibias 0 100meg
cbias ibias 0 1p

* tank driven by an EMF of amplitude/Q
vemf lcn emf dc 0 sin(0 {amplitude/20} 125k)
lcoil emf coil 2.7m
rcoil coil lcp 106
ctank lcp lcn 600p

* trim pins strapped through 1 kohm
.include trim_pins.spice
xtrim trim2 trim1 trim0 0 trim_pins code={trim}

* front end with the monitor pin held by the PMIC, and det into one standard-cell input on the logic rail and 1 pF of route
xafe vdda 0 lcp lcn ibias trim2 trim1 trim0 iemon det rubberwake_afe
vmon iemon 0 0.6
vlogic logic_supply 0 {vdd}
xload det_logic det logic_supply 0 sg13g2_buf_1
cdet det 0 1p
