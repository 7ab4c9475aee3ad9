* strong-field flag, behavioural

* Stand in for the rectifier's planned damp output. The input node carries I1 - I2 as 10 uV per nA, low enough that
* the pair's current tolerances stay under ngspice's voltage tolerance there.
.subckt damp_flag vdda sense damp

* follow the peaks of |I1 - I2|
cenv env 0 1n
benv 0 env i = 2m*max(abs(v(sense)) - v(env), 0) - 25u*v(env)

* run the hangover down over 100 us once the peaks stay below 45 nA
chold hold 0 1n
bhold 0 hold i = v(env) > 0.45m ? 1m*(1 - v(hold)) : -10u*v(hold)/(v(hold) + 0.01)

* set above 90 nA, clear when the hangover has run out
bset set 0 v = (v(env) > 0.9m || (v(damp) > 0.5*v(vdda) && v(hold) > 0.05)) ? v(vdda) : 0
redge set damp 1k
cedge damp 0 4.5p
.ends
