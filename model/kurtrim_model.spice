* kurtrim with the model in place of kt_core
* kurtrim_model keeps the transistors of kt_bias and kt_switches. kurtrim_model_calibration
* has the small model of the switches and slicer, for the 200 calibrations.
.subckt kurtrim_model vdd vss ibias vref pd out on t0 t1 t2 t3 t4 t5 cal az cmp
xbias vdd vss ibias on vbp vbdac kt_bias
xcore vdd vss vref inn vbp vbdac t0 t1 t2 t3 t4 t5 cal on out fb kt_core_model
xswitches vdd vss cal on az pd inn vref fb out cmp kt_switches
.ends kurtrim_model

.subckt kurtrim_model_calibration vdd vss ibias vref pd out on t0 t1 t2 t3 t4 t5 cal az cmp
xbias vdd vss ibias on vbp vbdac kt_bias
xcore vdd vss vref inn vbp vbdac t0 t1 t2 t3 t4 t5 cal on out fb kt_core_model
xswitches vdd vss cal az pd inn vref fb out cmp kt_switches_model
.ends kurtrim_model_calibration
