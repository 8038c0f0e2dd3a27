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
T {Rf 195 kOhm as twelve 1.41 / 69.74 segments: wide enough that a thin-resistor} 0 -120 0 0 0.2 0.2 {}
T {corner cannot push it past 250 kOhm} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RF0 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lr1 lab=out}
C {devices/lab_pin.sym} 0 30 0 0 {name=lr2 lab=rf1}
C {devices/lab_pin.sym} -20 0 0 0 {name=lr3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=RF1 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=lr4 lab=rf1}
C {devices/lab_pin.sym} 100 30 0 0 {name=lr5 lab=rf2}
C {devices/lab_pin.sym} 80 0 0 0 {name=lr6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=RF2 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=lr7 lab=rf2}
C {devices/lab_pin.sym} 200 30 0 0 {name=lr8 lab=rf3}
C {devices/lab_pin.sym} 180 0 0 0 {name=lr9 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=RF3 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=lr10 lab=rf3}
C {devices/lab_pin.sym} 300 30 0 0 {name=lr11 lab=rf4}
C {devices/lab_pin.sym} 280 0 0 0 {name=lr12 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=RF4 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=lr13 lab=rf4}
C {devices/lab_pin.sym} 400 30 0 0 {name=lr14 lab=rf5}
C {devices/lab_pin.sym} 380 0 0 0 {name=lr15 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=RF5 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=lr16 lab=rf5}
C {devices/lab_pin.sym} 500 30 0 0 {name=lr17 lab=rf6}
C {devices/lab_pin.sym} 480 0 0 0 {name=lr18 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=RF6 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=lr19 lab=rf6}
C {devices/lab_pin.sym} 600 30 0 0 {name=lr20 lab=rf7}
C {devices/lab_pin.sym} 580 0 0 0 {name=lr21 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 0 0 0 {name=RF7 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=lr22 lab=rf7}
C {devices/lab_pin.sym} 700 30 0 0 {name=lr23 lab=rf8}
C {devices/lab_pin.sym} 680 0 0 0 {name=lr24 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=RF8 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=lr25 lab=rf8}
C {devices/lab_pin.sym} 800 30 0 0 {name=lr26 lab=rf9}
C {devices/lab_pin.sym} 780 0 0 0 {name=lr27 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 0 0 0 {name=RF9 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=lr28 lab=rf9}
C {devices/lab_pin.sym} 900 30 0 0 {name=lr29 lab=rf10}
C {devices/lab_pin.sym} 880 0 0 0 {name=lr30 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 0 0 0 {name=RF10 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=lr31 lab=rf10}
C {devices/lab_pin.sym} 1000 30 0 0 {name=lr32 lab=rf11}
C {devices/lab_pin.sym} 980 0 0 0 {name=lr33 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 0 0 0 {name=RF11 L=69.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=lr34 lab=rf11}
C {devices/lab_pin.sym} 1100 30 0 0 {name=lr35 lab=fb}
C {devices/lab_pin.sym} 1080 0 0 0 {name=lr36 lab=vss}
T {Cf 3.0 pF, four 19.16 um MIM units, puts Rf Cf at 265 kHz} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CF0 W=19.16 L=19.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=lc37 lab=out}
C {devices/lab_pin.sym} 0 230 0 0 {name=lc38 lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 200 0 0 {name=CF1 W=19.16 L=19.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 60 170 0 0 {name=lc39 lab=out}
C {devices/lab_pin.sym} 60 230 0 0 {name=lc40 lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 200 0 0 {name=CF2 W=19.16 L=19.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=lc41 lab=out}
C {devices/lab_pin.sym} 120 230 0 0 {name=lc42 lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 200 0 0 {name=CF3 W=19.16 L=19.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 180 170 0 0 {name=lc43 lab=out}
C {devices/lab_pin.sym} 180 230 0 0 {name=lc44 lab=fb}
