* thermal noise of the kit's poly resistors
.lib cornerRES.lib res_typ
* Choose the sparse solver, because the noise analysis stops under KLU
.options num_threads=1 sparse

* Feed each resistor from a noiseless current source and leave it open, so that its
* output noise density is sqrt(4kT Re Z) with its impedance from the same run
ippd 0 ppd dc 0 ac 1
xppd ppd 0 0 rppd w=0.5u l=243u b=0
ihigh 0 high dc 0 ac 0
xhigh high 0 0 rhigh w=0.5u l=1140u b=0

* temperature as a node voltage
btemp celsius 0 v=temper

.control
op
let celsius = v(celsius)
echo "celsius = $&celsius"
set celsius = $&celsius

ac lin 1 125k 125k
let rppd_ohm = real(v(ppd))
echo "rppd_ohm = $&rppd_ohm"
set rppd_ohm = $&rppd_ohm
noise v(ppd) ippd lin 1 125k 125k
let rppd_noise_v = onoise_spectrum
echo "rppd_noise_v = $&rppd_noise_v"
let rppd_noise_ratio = rppd_noise_v^2 / (4 * boltz * ($celsius - kelvin) * $rppd_ohm)
print rppd_noise_ratio

alter ippd ac = 0
alter ihigh ac = 1
ac lin 1 125k 125k
let rhigh_ohm = real(v(high))
echo "rhigh_ohm = $&rhigh_ohm"
set rhigh_ohm = $&rhigh_ohm
noise v(high) ihigh lin 1 125k 125k
let rhigh_noise_v = onoise_spectrum
echo "rhigh_noise_v = $&rhigh_noise_v"
let rhigh_noise_ratio = rhigh_noise_v^2 / (4 * boltz * ($celsius - kelvin) * $rhigh_ohm)
print rhigh_noise_ratio
.endc
.end
