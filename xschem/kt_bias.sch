v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kt_bias: bench current mirrored to the PMOS gates} -40 -420 0 0 0.4 0.4 {}
T {on low parks every mirror gate at its rail, except vbdac, which is held on the filter} -40 -380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vbdac}
T {reference diode, 4 units of 2.5 uA} 0 -120 0 0 0.2 0.2 {}
T {8 / 8 units: the area keeps the mirror ratios well inside 1% and the flicker of the DAC reference low} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=8 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN1 L=8 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 120 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=8 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN3 L=8 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {vbp branch, 10 uA} 400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN4 L=8 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=ibias}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN5 L=8 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN6 L=8 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN7 L=8 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l29 lab=ibias}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 720 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
T {same W/L and current as one tail unit} 400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP0 L=2 W=16 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l36 lab=vdd}
T {vbdac branch, 2.5 uA into 23 DAC units in parallel, so Iu is about 112 nA} 800 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN8 L=8 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l37 lab=ibias}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l38 lab=vbdac_ref}
C {devices/lab_pin.sym} 820 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l40 lab=vss}
T {23 DAC units in parallel: three 92 / 20 segments of 23 fingers, each finger a 4 / 20 unit segment} 800 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP1 L=20 W=92 nf=23 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l41 lab=vbdac_ref}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l43 lab=vbdac_0}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP5 L=20 W=92 nf=23 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l71 lab=vbdac_ref}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l72 lab=vbdac_0}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l73 lab=vbdac_1}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP6 L=20 W=92 nf=23 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l75 lab=vbdac_ref}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l76 lab=vbdac_1}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l77 lab=vbdac_ref}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l78 lab=vdd}
T {on_b drives the parking switches} 0 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP2 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l45 lab=on}
C {devices/lab_pin.sym} 20 270 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l47 lab=on_b}
C {devices/lab_pin.sym} 20 300 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN9 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l49 lab=on}
C {devices/lab_pin.sym} 20 370 0 0 {name=l50 lab=on_b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {takes the bench current while off} 200 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN10 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l53 lab=on_b}
C {devices/lab_pin.sym} 220 370 0 0 {name=l54 lab=ibias}
C {devices/lab_pin.sym} 220 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP3 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l57 lab=on}
C {devices/lab_pin.sym} 420 270 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 0 {name=l59 lab=vbp}
C {devices/lab_pin.sym} 420 300 0 0 {name=l60 lab=vdd}
T {estimated wire loads, removed once drawn} 800 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 350 0 0 {name=Cwire_vbp value=40f}
C {devices/lab_pin.sym} 800 320 0 0 {name=l65 lab=vbp}
C {devices/lab_pin.sym} 800 380 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 900 350 0 0 {name=Cwire_vbdac value=60f}
C {devices/lab_pin.sym} 900 320 0 0 {name=l67 lab=vbdac}
C {devices/lab_pin.sym} 900 380 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 1000 350 0 0 {name=Cwire_ibias value=20f}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l69 lab=ibias}
C {devices/lab_pin.sym} 1000 380 0 0 {name=l70 lab=vss}
T {vbdac filter: 370 kOhm into the 90 pF of the DAC unit gates, a corner near 5 kHz. Away from code 100000 the} 800 -620 0 0 0.2 0.2 {}
T {reference noise reaches a and b unbalanced, so it is filtered} 800 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=RFILT0 W=0.69 L=195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=lf0 lab=vbdac_hold}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=lf1 lab=vbdac_f0}
C {devices/lab_pin.sym} 980 -400 0 0 {name=lf2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -400 0 0 {name=RFILT1 W=0.69 L=195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=lf3 lab=vbdac_f0}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=lf4 lab=vbdac_f1}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=lf5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=RFILT2 W=0.69 L=195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=lf6 lab=vbdac_f1}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=lf7 lab=vbdac_f2}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=lf8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -400 0 0 {name=RFILT3 W=0.69 L=195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=lf9 lab=vbdac_f2}
C {devices/lab_pin.sym} 1300 -370 0 0 {name=lf10 lab=vbdac}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=lf11 lab=vss}
T {hold switch: vbdac sits at 0.3 to 0.8 V, where the NMOS passes. In standby the reference side floats up towards vdd,} 800 -800 0 0 0.2 0.2 {}
T {so both devices are off by 0.3 V or more and only their junctions leak. The PMOS junction pulls up and the NMOS junction down,} 800 -780 0 0 0.2 0.2 {}
T {so the held node drifts above its bias, and a first wake starts from the slow side} 800 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=MNH L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -700 0 0 {name=lh0 lab=hold}
C {devices/lab_pin.sym} 1020 -730 0 0 {name=lh1 lab=vbdac_ref}
C {devices/lab_pin.sym} 1020 -670 0 0 {name=lh2 lab=vbdac_hold}
C {devices/lab_pin.sym} 1020 -700 0 0 {name=lh3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=MPH L=1 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=lh4 lab=wake_b}
C {devices/lab_pin.sym} 1120 -730 0 0 {name=lh5 lab=vbdac_ref}
C {devices/lab_pin.sym} 1120 -670 0 0 {name=lh6 lab=vbdac_hold}
C {devices/lab_pin.sym} 1120 -700 0 0 {name=lh7 lab=vdd}
T {hold opens a few ns after on falls, and closes 13 to 27 us after it rises, once the reference is back: a copy of the vbp branch charges wake} 0 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPD L=20 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=ld0 lab=vbp}
C {devices/lab_pin.sym} 20 570 0 0 {name=ld1 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=ld2 lab=wake}
C {devices/lab_pin.sym} 20 600 0 0 {name=ld3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MND L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=ld4 lab=on_b}
C {devices/lab_pin.sym} 20 670 0 0 {name=ld5 lab=wake}
C {devices/lab_pin.sym} 20 730 0 0 {name=ld6 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=ld7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MCD L=16 W=20 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 700 0 0 {name=ld8 lab=wake}
C {devices/lab_pin.sym} 120 670 0 0 {name=ld9 lab=vss}
C {devices/lab_pin.sym} 120 730 0 0 {name=ld10 lab=vss}
C {devices/lab_pin.sym} 120 700 0 0 {name=ld11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPW0 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=ld12 lab=wake}
C {devices/lab_pin.sym} 220 570 0 0 {name=ld13 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 0 {name=ld14 lab=wake_b}
C {devices/lab_pin.sym} 220 600 0 0 {name=ld15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNW0 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 700 0 0 {name=ld16 lab=wake}
C {devices/lab_pin.sym} 220 670 0 0 {name=ld17 lab=wake_b}
C {devices/lab_pin.sym} 220 730 0 0 {name=ld18 lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=ld19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPW1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=ld20 lab=wake_b}
C {devices/lab_pin.sym} 320 570 0 0 {name=ld21 lab=vdd}
C {devices/lab_pin.sym} 320 630 0 0 {name=ld22 lab=hold}
C {devices/lab_pin.sym} 320 600 0 0 {name=ld23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNW1 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=ld24 lab=wake_b}
C {devices/lab_pin.sym} 320 670 0 0 {name=ld25 lab=hold}
C {devices/lab_pin.sym} 320 730 0 0 {name=ld26 lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=ld27 lab=vss}
