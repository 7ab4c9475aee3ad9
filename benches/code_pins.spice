* wake code pins from a code

* Strap each pin to a rail through 1 kohm, as the PMIC's register output would
.subckt code_pins code7 code6 code5 code4 code3 code2 code1 code0 vss code=0
vcode7 c7 vss {vdd*(floor(code/128) - 2*floor(code/256))}
vcode6 c6 vss {vdd*(floor(code/64) - 2*floor(code/128))}
vcode5 c5 vss {vdd*(floor(code/32) - 2*floor(code/64))}
vcode4 c4 vss {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 c3 vss {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 c2 vss {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 c1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 c0 vss {vdd*(code - 2*floor(code/2))}
rcode7 c7 code7 1k
rcode6 c6 code6 1k
rcode5 c5 code5 1k
rcode4 c4 code4 1k
rcode3 c3 code3 1k
rcode2 c2 code2 1k
rcode1 c1 code1 1k
rcode0 c0 code0 1k
.ends code_pins
