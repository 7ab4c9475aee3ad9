* trim pins from a code

* Strap each pin to a rail through 1 kohm, as the PMIC's register output would
.subckt trim_pins trim2 trim1 trim0 vss code=0
vtrim2 t2 vss {vdd*floor(code/4)}
vtrim1 t1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 t0 vss {vdd*(code - 2*floor(code/2))}
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k
.ends trim_pins
