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
T {360 / 0.5 from the offset budget: W*L 180 um2 for the Vth match, gm/Id near 18, well tied to the tail} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MINN L=0.5 W=360 nf=36 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MINP L=0.5 W=360 nf=36 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l21 lab=inp}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 220 30 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l24 lab=tail}
T {RL 19.5 kOhm, four 1.41 / 20.05 segments, from the offset budget: sets a and b near 0.5 V with the DAC current} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 0 0 {name=RA0 L=20.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=lr1 lab=a}
C {devices/lab_pin.sym} 0 230 0 0 {name=lr2 lab=ra1}
C {devices/lab_pin.sym} -20 200 0 0 {name=lr3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 200 0 0 {name=RA1 L=20.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=lr4 lab=ra1}
C {devices/lab_pin.sym} 100 230 0 0 {name=lr5 lab=ra2}
C {devices/lab_pin.sym} 80 200 0 0 {name=lr6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 200 0 0 {name=RA2 L=20.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=lr7 lab=ra2}
C {devices/lab_pin.sym} 200 230 0 0 {name=lr8 lab=ra3}
C {devices/lab_pin.sym} 180 200 0 0 {name=lr9 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 200 0 0 {name=RA3 L=20.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=lr10 lab=ra3}
C {devices/lab_pin.sym} 300 230 0 0 {name=lr11 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=lr12 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 320 0 0 {name=RB0 L=20.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=lr13 lab=b}
C {devices/lab_pin.sym} 0 350 0 0 {name=lr14 lab=rb1}
C {devices/lab_pin.sym} -20 320 0 0 {name=lr15 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 320 0 0 {name=RB1 L=20.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 290 0 0 {name=lr16 lab=rb1}
C {devices/lab_pin.sym} 100 350 0 0 {name=lr17 lab=rb2}
C {devices/lab_pin.sym} 80 320 0 0 {name=lr18 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 320 0 0 {name=RB2 L=20.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 290 0 0 {name=lr19 lab=rb2}
C {devices/lab_pin.sym} 200 350 0 0 {name=lr20 lab=rb3}
C {devices/lab_pin.sym} 180 320 0 0 {name=lr21 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 320 0 0 {name=RB3 L=20.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 290 0 0 {name=lr22 lab=rb3}
C {devices/lab_pin.sym} 300 350 0 0 {name=lr23 lab=vss}
C {devices/lab_pin.sym} 280 320 0 0 {name=lr24 lab=vss}
