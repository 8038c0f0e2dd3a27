v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kt_feedback: Rf in parallel with Cf} -40 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=vss}
T {Rf 200 kOhm as six 1.41 um wide segments: wide enough that a thin-resistor} 0 -120 0 0 0.2 0.2 {}
T {corner cannot push it past 250 kOhm} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RF0 L=140.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rf1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=RF1 L=140.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l4 lab=rf1}
C {devices/lab_pin.sym} 100 30 0 0 {name=l5 lab=rf2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=RF2 L=140.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 lab=rf2}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 lab=rf3}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=RF3 L=140.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 lab=rf3}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 lab=rf4}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=RF4 L=140.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 lab=rf4}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 lab=rf5}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=RF5 L=140.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l16 lab=rf5}
C {devices/lab_pin.sym} 500 30 0 0 {name=l17 lab=fb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=vss}
T {Cf 3.0 pF as two 27.2 x 27.2 MIM units, puts Rf Cf at 265 kHz} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CF0 W=27.2 L=27.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 0 230 0 0 {name=l20 lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CF1 W=27.2 L=27.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 100 230 0 0 {name=l24 lab=fb}
