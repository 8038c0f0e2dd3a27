one-pole transimpedance, 200 kOhm and 265 kHz
ipd 0 out dc 0 ac 1
rf out 0 200k
cf out 0 3p

.control
set num_threads=1
ac dec 20 10 100meg
write tia_ac.raw v(out)
set filetype=ascii
write tia_ac_ascii.raw v(out)
.endc
.end
