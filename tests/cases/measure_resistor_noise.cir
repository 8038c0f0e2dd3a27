thermal noise of 200 kOhm seen at a current input
ipd 0 in dc 0 ac 1
rf in 0 200k
cf in 0 3p
ebuf out 0 in 0 1

.control
set num_threads=1
noise v(out) ipd dec 50 10 1meg
* noise leaves the integrated plot current, the spectra are one plot back
setplot previous
write tia_noise.raw inoise_spectrum onoise_spectrum
set filetype=ascii
write tia_noise_ascii.raw inoise_spectrum onoise_spectrum
set appendwrite
setplot next
write tia_noise_ascii.raw
unset appendwrite
set filetype=binary

* three trim codes with unequal noise: 200k at 100000, 100k at 000000, 400k at 111111
setplot previous
write tia_noise_code32.raw inoise_spectrum onoise_spectrum
alter rf = 100k
noise v(out) ipd dec 50 10 1meg
setplot previous
write tia_noise_code0.raw inoise_spectrum onoise_spectrum
alter rf = 400k
noise v(out) ipd dec 50 10 1meg
setplot previous
write tia_noise_code63.raw inoise_spectrum onoise_spectrum
.endc
.end
