v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kt_stage2: PMOS pair on a and b, NMOS mirror load, Miller compensation to b} -40 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=b}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=out}
T {tail, 5 units of 10 uA} 0 -320 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MT4 L=2 W=16 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
T {lvt pair, 300 / 6: its source sits at a + Vsg, which must leave the tail 0.3 V at sf 1.62 V -20 C} 0 -100 0 0 0.2 0.2 {}
T {well on vdd: the body effect raises Vsg most where vdd is high and the PMOS fast, which keeps both devices saturated at fs 1.98 V 85 C} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA L=6 W=300 nf=30 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 20 30 0 0 {name=l23 lab=mirror}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB L=6 W=300 nf=30 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 220 30 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 220 0 0 0 {name=l28 lab=vdd}
T {lvt mirror, 100 / 8 in weak inversion: its diode sits near out at 0.5 V, so the a-side device keeps about the headroom of the out side} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNA L=8 W=100 nf=10 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 20 170 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 20 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MNB L=8 W=100 nf=10 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l33 lab=mirror}
C {devices/lab_pin.sym} 220 170 0 0 {name=l34 lab=out}
C {devices/lab_pin.sym} 220 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l36 lab=vss}
T {Cc 8 pF as nine 21 x 21 MIM units: GBW = gm1 / (2 pi Cc) near 5 MHz} 400 100 0 0 0.2 0.2 {}
T {Rz near 1/gm2 moves the right-half-plane zero out} 400 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CC0 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=lc0 lab=out}
C {devices/lab_pin.sym} 400 430 0 0 {name=lc1 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=CC1 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=lc2 lab=out}
C {devices/lab_pin.sym} 500 430 0 0 {name=lc3 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CC2 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=lc4 lab=out}
C {devices/lab_pin.sym} 600 430 0 0 {name=lc5 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=CC3 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=lc6 lab=out}
C {devices/lab_pin.sym} 400 530 0 0 {name=lc7 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 500 0 0 {name=CC4 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=lc8 lab=out}
C {devices/lab_pin.sym} 500 530 0 0 {name=lc9 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CC5 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=lc10 lab=out}
C {devices/lab_pin.sym} 600 530 0 0 {name=lc11 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CC6 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=lc12 lab=out}
C {devices/lab_pin.sym} 400 630 0 0 {name=lc13 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=CC7 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=lc14 lab=out}
C {devices/lab_pin.sym} 500 630 0 0 {name=lc15 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CC8 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=lc16 lab=out}
C {devices/lab_pin.sym} 600 630 0 0 {name=lc17 lab=zero}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 200 0 0 {name=RZ L=19.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l39 lab=zero}
C {devices/lab_pin.sym} 500 230 0 0 {name=l40 lab=b}
C {devices/lab_pin.sym} 480 200 0 0 {name=l41 lab=vss}
