* kurtrim: photodiode transimpedance amplifier with power-up offset trim
.subckt kurtrim vdd vss ibias vref pd out on t0 t1 t2 t3 t4 t5 cal az cmp
xbias vdd vss ibias on vbp vbdac kt_bias
xcore vdd vss vref inn vbp vbdac t0 t1 t2 t3 t4 t5 cal on out fb kt_core
xswitches vdd vss cal on az pd inn vref fb out cmp kt_switches
.ends kurtrim
