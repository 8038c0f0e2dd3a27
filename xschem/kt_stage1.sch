v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kt_stage1: PMOS pair with res_high_po loads to vss} -40 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=a}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=b}
T {tail, 4 units of 10 uA} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MT0 L=2 W=16 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MT1 L=2 W=16 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MT2 L=2 W=16 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MT3 L=2 W=16 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdd}
T {lvt pair: pfet_01v8 needs about 1.1 V of Vsg and leaves no tail headroom at 1.62 V} 0 -100 0 0 0.2 0.2 {}
T {100 / 1.5 in moderate inversion: Vsg stays near 0.35 V at 85 C, so the pair keeps its Vsd with resistors high; W*L 150 um2 from the offset budget for the Vth match, well tied to the tail} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MINN L=1.5 W=100 nf=10 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MINP L=1.5 W=100 nf=10 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l21 lab=inp}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 220 30 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l24 lab=tail}
T {RL 15 kOhm, 2.85 / 130.5 from the offset budget: a and b near 0.36 V, low enough for the stage-2 tail at sf 1.62 V -20 C. Drawn as two res_high_po_2p85 segments of 63.4, the model the layout extracts, with the same resistance at tt} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=RA0 L=63.4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 0 230 0 0 {name=l26 lab=ra1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 200 0 0 {name=RA1 L=63.4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l28 lab=ra1}
C {devices/lab_pin.sym} 100 230 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 80 200 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 320 0 0 {name=RB0 L=63.4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 0 350 0 0 {name=l32 lab=rb1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 320 0 0 {name=RB1 L=63.4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 290 0 0 {name=l34 lab=rb1}
C {devices/lab_pin.sym} 100 350 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 80 320 0 0 {name=l36 lab=vss}
