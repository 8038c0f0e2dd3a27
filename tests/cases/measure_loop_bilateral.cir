two-pole loop with loaded, bilateral feedback, probed between fbc and fbs
.param gm1=1m r1=1meg c1=159p a2=1 ro=10k co=22p rf=100k rb=1meg rin=100k cin=1p

* amplifier input and two poles
rin fbs 0 {rin}
cin fbs 0 {cin}
g1 a 0 fbs 0 {gm1}
r1 a 0 {r1}
c1 a 0 {c1}
e2 b 0 a 0 {a2}
ro b out {ro}
co out 0 {co}

* feedback, and a second path that bypasses the probe
rf out fbc {rf}
rb fbs out {rb}

* stability probe
vprobe fbc fbs dc 0 ac 1
iprobe 0 fbc dc 0 ac 0

.control
set num_threads=1
ac dec 50 10 100meg
write tia_loop_v.raw v(fbc) v(fbs) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 100meg
write tia_loop_i.raw v(fbc) v(fbs) i(vprobe)
.endc
.end
