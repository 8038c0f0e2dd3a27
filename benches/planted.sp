* kurtrim's blocks placed as its top places them, with the offset of the deck's
* plant in series with the inp gate, which is the same as a threshold shift of
* that device. kurtrim's own netlist ties inp to vref.
vplant vref_planted vref {plant}
xbias vdd 0 ibias on vbp vbdac kt_bias
xcore vdd 0 vref_planted inn vbp vbdac t0 t1 t2 t3 t4 t5 cal on out fb kt_core
xswitches vdd 0 cal on az pd inn vref fb out cmp kt_switches

* photodiode and load
cpd pd 0 20p
cload out 0 10p
