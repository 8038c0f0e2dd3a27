whole-circuit waveforms from ideal sources

vvdd vdd 0 dc 1.8
rload vdd 0 18k

ven en 0 pwl(0 0 10u 0 10.01u 1.8)
vcal cal 0 pwl(0 0 12u 0 12.01u 1.8 300u 1.8 300.01u 0)
vdone done 0 pwl(0 0 310u 0 310.01u 1.8)
vref vref 0 dc 0.9

* SAR steps toward 101101, with t1 tried and dropped
vt5 t5 0 pwl(0 0 20u 0 20.01u 1.8)
vt4 t4 0 pwl(0 0 60u 0 60.01u 1.8 100u 1.8 100.01u 0)
vt3 t3 0 pwl(0 0 100u 0 100.01u 1.8)
vt2 t2 0 pwl(0 0 140u 0 140.01u 1.8)
vt1 t1 0 pwl(0 0 180u 0 180.01u 1.8 220u 1.8 220.01u 0)
vt0 t0 0 pwl(0 0 220u 0 220.01u 1.8)

* photocurrent drawn out of pd, read back through vsense
ipd pd 0 pwl(0 0 500u 0 500.01u 1u 600u 1u 600.01u 0)
vsense pd 0 dc 0
* the code steps up by one at 640 us, which moves out by 0.8 mV
vprobe probe 0 pwl(0 0 640u 0 640.01u 1.8)
bout drive 0 v = v(vref) + 0.4m - 200k * i(vsense) + 0.8m * v(probe) / 1.8
rout drive out 1k
cout out 0 1n

.control
set num_threads=1
save v(en) v(cal) v(done) v(out) v(vref) v(probe) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vvdd) @ipd[current]
tran 0.5u 700u
write system.raw
.endc
.end
