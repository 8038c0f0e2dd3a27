v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kt_switches: mode switches and the slicer} -40 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=cal}
C {devices/iopin.sym} -300 -200 0 0 {name=p10 lab=az}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=pd}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vref}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=fb}
C {devices/iopin.sym} -300 -20 0 0 {name=p8 lab=out}
C {devices/iopin.sym} -300 20 0 0 {name=p9 lab=cmp}
T {local inverter} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPI L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=gMPI lab=cal}
C {devices/lab_pin.sym} 20 -230 0 0 {name=sMPI lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 0 {name=dMPI lab=cal_b}
C {devices/lab_pin.sym} 20 -200 0 0 {name=bMPI lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNI L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=gMNI lab=cal}
C {devices/lab_pin.sym} 20 -70 0 0 {name=sMNI lab=vss}
C {devices/lab_pin.sym} 20 -130 0 0 {name=dMNI lab=cal_b}
C {devices/lab_pin.sym} 20 -100 0 0 {name=bMNI lab=vss}
T {S_pd and S_fb carry the signal: 2 um keeps Ron near 200 Ohm at 0.5 V} 200 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNSPD L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=gMNSPD lab=cal_b}
C {devices/lab_pin.sym} 220 -170 0 0 {name=sMNSPD lab=inn}
C {devices/lab_pin.sym} 220 -230 0 0 {name=dMNSPD lab=pd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=bMNSPD lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPSPD L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=gMPSPD lab=cal}
C {devices/lab_pin.sym} 320 -230 0 0 {name=sMPSPD lab=inn}
C {devices/lab_pin.sym} 320 -170 0 0 {name=dMPSPD lab=pd}
C {devices/lab_pin.sym} 320 -200 0 0 {name=bMPSPD lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MNSFB L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=gMNSFB lab=cal_b}
C {devices/lab_pin.sym} 420 -170 0 0 {name=sMNSFB lab=inn}
C {devices/lab_pin.sym} 420 -230 0 0 {name=dMNSFB lab=fb}
C {devices/lab_pin.sym} 420 -200 0 0 {name=bMNSFB lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPSFB L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=gMPSFB lab=cal}
C {devices/lab_pin.sym} 520 -230 0 0 {name=sMPSFB lab=inn}
C {devices/lab_pin.sym} 520 -170 0 0 {name=dMPSFB lab=fb}
C {devices/lab_pin.sym} 520 -200 0 0 {name=bMPSFB lab=vdd}
T {calibration switches: minimum size for charge and leakage} 200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNSPK L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=gMNSPK lab=cal}
C {devices/lab_pin.sym} 220 130 0 0 {name=sMNSPK lab=vref}
C {devices/lab_pin.sym} 220 70 0 0 {name=dMNSPK lab=pd}
C {devices/lab_pin.sym} 220 100 0 0 {name=bMNSPK lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPSPK L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=gMPSPK lab=cal_b}
C {devices/lab_pin.sym} 320 70 0 0 {name=sMPSPK lab=vref}
C {devices/lab_pin.sym} 320 130 0 0 {name=dMPSPK lab=pd}
C {devices/lab_pin.sym} 320 100 0 0 {name=bMPSPK lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNSSH L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=gMNSSH lab=cal}
C {devices/lab_pin.sym} 420 130 0 0 {name=sMNSSH lab=vref}
C {devices/lab_pin.sym} 420 70 0 0 {name=dMNSSH lab=inn}
C {devices/lab_pin.sym} 420 100 0 0 {name=bMNSSH lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MPSSH L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=gMPSSH lab=cal_b}
C {devices/lab_pin.sym} 520 70 0 0 {name=sMPSSH lab=vref}
C {devices/lab_pin.sym} 520 130 0 0 {name=dMPSSH lab=inn}
C {devices/lab_pin.sym} 520 100 0 0 {name=bMPSSH lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNSSL L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=gMNSSL lab=cal}
C {devices/lab_pin.sym} 620 130 0 0 {name=sMNSSL lab=slice}
C {devices/lab_pin.sym} 620 70 0 0 {name=dMNSSL lab=out}
C {devices/lab_pin.sym} 620 100 0 0 {name=bMNSSL lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MPSSL L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 100 0 0 {name=gMPSSL lab=cal_b}
C {devices/lab_pin.sym} 720 70 0 0 {name=sMPSSL lab=slice}
C {devices/lab_pin.sym} 720 130 0 0 {name=dMPSSL lab=out}
C {devices/lab_pin.sym} 720 100 0 0 {name=bMPSSL lab=vdd}
T {holds the slicer input at vss in amplify mode, so it draws no current} 800 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNPARK L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=gMNPARK lab=cal_b}
C {devices/lab_pin.sym} 820 130 0 0 {name=sMNPARK lab=vss}
C {devices/lab_pin.sym} 820 70 0 0 {name=dMNPARK lab=slice}
C {devices/lab_pin.sym} 820 100 0 0 {name=bMNPARK lab=vss}
T {skewed inverter: strong lvt NMOS, long weak lvt PMOS, trips near 0.5 V} 200 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MNSL L=1 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=gMNSL lab=slice}
C {devices/lab_pin.sym} 220 430 0 0 {name=sMNSL lab=vss}
C {devices/lab_pin.sym} 220 370 0 0 {name=dMNSL lab=sliced}
C {devices/lab_pin.sym} 220 400 0 0 {name=bMNSL lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MPSL L=8 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 300 0 0 {name=gMPSL lab=slice}
C {devices/lab_pin.sym} 220 270 0 0 {name=sMPSL lab=vdd}
C {devices/lab_pin.sym} 220 330 0 0 {name=dMPSL lab=sliced}
C {devices/lab_pin.sym} 220 300 0 0 {name=bMPSL lab=vdd}
T {restoring inverter} 500 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MNRS L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 400 0 0 {name=gMNRS lab=sliced}
C {devices/lab_pin.sym} 520 430 0 0 {name=sMNRS lab=vss}
C {devices/lab_pin.sym} 520 370 0 0 {name=dMNRS lab=cmp}
C {devices/lab_pin.sym} 520 400 0 0 {name=bMNRS lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPRS L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 0 {name=gMPRS lab=sliced}
C {devices/lab_pin.sym} 520 270 0 0 {name=sMPRS lab=vdd}
C {devices/lab_pin.sym} 520 330 0 0 {name=dMPRS lab=cmp}
C {devices/lab_pin.sym} 520 300 0 0 {name=bMPRS lab=vdd}
T {estimated wire loads, removed once drawn} 800 220 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 300 0 0 {name=Cwire_slice value=10f}
C {devices/lab_pin.sym} 800 270 0 0 {name=l1 lab=slice}
C {devices/lab_pin.sym} 800 330 0 0 {name=l2 lab=vss}
C {devices/capa.sym} 900 300 0 0 {name=Cwire_pd value=30f}
C {devices/lab_pin.sym} 900 270 0 0 {name=l3 lab=pd}
C {devices/lab_pin.sym} 900 330 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 1000 300 0 0 {name=Cwire_cal_b value=10f}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l5 lab=cal_b}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l6 lab=vss}
