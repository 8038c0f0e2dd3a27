ac, transient, noise and operating point of one circuit in one file
ipd 0 in dc 0 ac 1 pulse(0 1u 1u 1n 1n 1u 4u)
rf in 0 200k
cf in 0 3p
ebuf out 0 in 0 1

.control
set num_threads=1
* every analysis appends its plot to a binary and an ascii file
set appendwrite
ac dec 10 10 100meg
write several.raw
set filetype=ascii
write several_ascii.raw
set filetype=binary
tran 10n 4u
write several.raw
set filetype=ascii
write several_ascii.raw
set filetype=binary
noise v(out) ipd dec 10 10 1meg
* noise leaves the integrated plot current, the spectra are one plot back
setplot previous
write several.raw
set filetype=ascii
write several_ascii.raw
set filetype=binary
setplot next
write several.raw
set filetype=ascii
write several_ascii.raw
set filetype=binary
op
write several.raw
set filetype=ascii
write several_ascii.raw
.endc
.end
