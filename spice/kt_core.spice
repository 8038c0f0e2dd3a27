* kt_core: the op-amp, trim DAC and feedback network that are drawn together
.subckt kt_core vdd vss inp inn vbp vbdac t0 t1 t2 t3 t4 t5 cal on out fb
xstage1 vdd vss inp inn vbp a b kt_stage1
xstage2 vdd vss a b vbp out kt_stage2
xtrimdac vdd vss vbdac t0 t1 t2 t3 t4 t5 cal on a b kt_trimdac
xfeedback out fb vss kt_feedback
.ends kt_core
