wrdata layout of a resistor's noise spectrum
.options num_threads=1
.temp 27

* Feed a 100 kohm resistor from a noiseless current source
itest 0 a dc 0 ac 1
rtest a 0 100k

.control
noise v(a) itest lin 101 100k 150k
setplot previous
wrdata wrdata_noise.dat onoise_spectrum
.endc
.end
