v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kt_switches: mode switches and the auto-zeroed slicer} -40 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=cal}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=az}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=inn}
C {devices/iopin.sym} -300 -20 0 0 {name=p8 lab=vref}
C {devices/iopin.sym} -300 20 0 0 {name=p9 lab=fb}
C {devices/iopin.sym} -300 60 0 0 {name=p10 lab=out}
C {devices/iopin.sym} -300 100 0 0 {name=p11 lab=cmp}
T {local inverter} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPI L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=gMPI lab=cal}
C {devices/lab_pin.sym} 20 -230 0 0 {name=sMPI lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 0 {name=dMPI lab=cal_b}
C {devices/lab_pin.sym} 20 -200 0 0 {name=bMPI lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNI L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=gMNI lab=cal}
C {devices/lab_pin.sym} 20 -130 0 0 {name=dMNI lab=cal_b}
C {devices/lab_pin.sym} 20 -70 0 0 {name=sMNI lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=bMNI lab=vss}
T {S_pd and S_fb carry the signal: 2 um gives about 750 Ohm at 0.5 V (1.2 kOhm at slow_cold)} 200 -340 0 0 0.2 0.2 {}
T {S_fb follows cal alone, so it stays on in standby} 200 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNSPD L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=gMNSPD lab=pd_on}
C {devices/lab_pin.sym} 220 -230 0 0 {name=dMNSPD lab=pd}
C {devices/lab_pin.sym} 220 -170 0 0 {name=sMNSPD lab=inn}
C {devices/lab_pin.sym} 220 -200 0 0 {name=bMNSPD lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPSPD L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=gMPSPD lab=pd_on_b}
C {devices/lab_pin.sym} 320 -230 0 0 {name=sMPSPD lab=inn}
C {devices/lab_pin.sym} 320 -170 0 0 {name=dMPSPD lab=pd}
C {devices/lab_pin.sym} 320 -200 0 0 {name=bMPSPD lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MNSFB L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=gMNSFB lab=cal_b}
C {devices/lab_pin.sym} 420 -230 0 0 {name=dMNSFB lab=fb}
C {devices/lab_pin.sym} 420 -170 0 0 {name=sMNSFB lab=inn}
C {devices/lab_pin.sym} 420 -200 0 0 {name=bMNSFB lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPSFB L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=gMPSFB lab=cal}
C {devices/lab_pin.sym} 520 -230 0 0 {name=sMPSFB lab=inn}
C {devices/lab_pin.sym} 520 -170 0 0 {name=dMPSFB lab=fb}
C {devices/lab_pin.sym} 520 -200 0 0 {name=bMPSFB lab=vdd}
T {S_park and S_short: minimum size for charge and leakage. Both are on in standby with S_fb, so pd, inn and fb sit} 200 -40 0 0 0.2 0.2 {}
T {at vref and Rf holds out there too: the loop wakes from its own operating point} 200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNSPK L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=gMNSPK lab=pd_on_b}
C {devices/lab_pin.sym} 220 70 0 0 {name=dMNSPK lab=pd}
C {devices/lab_pin.sym} 220 130 0 0 {name=sMNSPK lab=vref}
C {devices/lab_pin.sym} 220 100 0 0 {name=bMNSPK lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPSPK L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=gMPSPK lab=pd_on}
C {devices/lab_pin.sym} 320 70 0 0 {name=sMPSPK lab=vref}
C {devices/lab_pin.sym} 320 130 0 0 {name=dMPSPK lab=pd}
C {devices/lab_pin.sym} 320 100 0 0 {name=bMPSPK lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNSSH L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=gMNSSH lab=pd_on_b}
C {devices/lab_pin.sym} 420 70 0 0 {name=dMNSSH lab=inn}
C {devices/lab_pin.sym} 420 130 0 0 {name=sMNSSH lab=vref}
C {devices/lab_pin.sym} 420 100 0 0 {name=bMNSSH lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MPSSH L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=gMPSSH lab=pd_on}
C {devices/lab_pin.sym} 520 70 0 0 {name=sMPSSH lab=vref}
C {devices/lab_pin.sym} 520 130 0 0 {name=dMPSSH lab=inn}
C {devices/lab_pin.sym} 520 100 0 0 {name=bMPSSH lab=vdd}
T {S_az closes only with cal and az, so no logic state closes it while x is parked} 700 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPAZ0 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=gMPAZ0 lab=cal}
C {devices/lab_pin.sym} 720 -230 0 0 {name=sMPAZ0 lab=vdd}
C {devices/lab_pin.sym} 720 -170 0 0 {name=dMPAZ0 lab=az_on_b}
C {devices/lab_pin.sym} 720 -200 0 0 {name=bMPAZ0 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPAZ1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=gMPAZ1 lab=az}
C {devices/lab_pin.sym} 820 -230 0 0 {name=sMPAZ1 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 0 {name=dMPAZ1 lab=az_on_b}
C {devices/lab_pin.sym} 820 -200 0 0 {name=bMPAZ1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MNAZ0 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=gMNAZ0 lab=cal}
C {devices/lab_pin.sym} 720 -130 0 0 {name=dMNAZ0 lab=az_on_b}
C {devices/lab_pin.sym} 720 -70 0 0 {name=sMNAZ0 lab=az_mid}
C {devices/lab_pin.sym} 720 -100 0 0 {name=bMNAZ0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNAZ1 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=gMNAZ1 lab=az}
C {devices/lab_pin.sym} 820 -130 0 0 {name=dMNAZ1 lab=az_mid}
C {devices/lab_pin.sym} 820 -70 0 0 {name=sMNAZ1 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 0 {name=bMNAZ1 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPAZ2 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -200 0 0 {name=gMPAZ2 lab=az_on_b}
C {devices/lab_pin.sym} 920 -230 0 0 {name=sMPAZ2 lab=vdd}
C {devices/lab_pin.sym} 920 -170 0 0 {name=dMPAZ2 lab=az_on}
C {devices/lab_pin.sym} 920 -200 0 0 {name=bMPAZ2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MNAZ2 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=gMNAZ2 lab=az_on_b}
C {devices/lab_pin.sym} 920 -130 0 0 {name=dMNAZ2 lab=az_on}
C {devices/lab_pin.sym} 920 -70 0 0 {name=sMNAZ2 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 0 {name=bMNAZ2 lab=vss}
T {long inverters delay the plate until S_az is open} 1000 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPDL0 L=1 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=gMPDL0 lab=az_on}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=sMPDL0 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=dMPDL0 lab=az_late_b}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=bMPDL0 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNDL0 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -100 0 0 {name=gMNDL0 lab=az_on}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=dMNDL0 lab=az_late_b}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=sMNDL0 lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=bMNDL0 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MPDL1 L=1 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=gMPDL1 lab=az_late_b}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=sMPDL1 lab=vdd}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=dMPDL1 lab=az_late}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=bMPDL1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MNDL1 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=gMNDL1 lab=az_late_b}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=dMNDL1 lab=az_late}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=sMNDL1 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=bMNDL1 lab=vss}
T {slice_on = cal and not az, held low until az_late has fallen} 1200 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPSO0 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=gMPSO0 lab=az}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=sMPSO0 lab=vdd}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=dMPSO0 lab=so_mid0}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=bMPSO0 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MPSO1 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=gMPSO1 lab=az_late}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=sMPSO1 lab=so_mid0}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=dMPSO1 lab=so_mid1}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=bMPSO1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPSO2 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=gMPSO2 lab=cal_b}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=sMPSO2 lab=so_mid1}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=dMPSO2 lab=slice_on}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=bMPSO2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MNSO0 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=gMNSO0 lab=az}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=dMNSO0 lab=slice_on}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=sMNSO0 lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=bMNSO0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MNSO1 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=gMNSO1 lab=az_late}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=dMNSO1 lab=slice_on}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=sMNSO1 lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=bMNSO1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MNSO2 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=gMNSO2 lab=cal_b}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=dMNSO2 lab=slice_on}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=sMNSO2 lab=vss}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=bMNSO2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPSO3 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=gMPSO3 lab=slice_on}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=sMPSO3 lab=vdd}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=dMPSO3 lab=slice_on_b}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=bMPSO3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MNSO3 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=gMNSO3 lab=slice_on}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=dMNSO3 lab=slice_on_b}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=sMNSO3 lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=bMNSO3 lab=vss}
T {S_slice and S_plate see only driven nodes, so their charge settles on out and vref} 700 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNSSL L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 100 0 0 {name=gMNSSL lab=slice_on}
C {devices/lab_pin.sym} 720 70 0 0 {name=dMNSSL lab=out}
C {devices/lab_pin.sym} 720 130 0 0 {name=sMNSSL lab=plate}
C {devices/lab_pin.sym} 720 100 0 0 {name=bMNSSL lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPSSL L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=gMPSSL lab=slice_on_b}
C {devices/lab_pin.sym} 820 70 0 0 {name=sMPSSL lab=plate}
C {devices/lab_pin.sym} 820 130 0 0 {name=dMPSSL lab=out}
C {devices/lab_pin.sym} 820 100 0 0 {name=bMPSSL lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNSPL L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=gMNSPL lab=slice_on_b}
C {devices/lab_pin.sym} 920 70 0 0 {name=dMNSPL lab=vref}
C {devices/lab_pin.sym} 920 130 0 0 {name=sMNSPL lab=plate}
C {devices/lab_pin.sym} 920 100 0 0 {name=bMNSPL lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPSPL L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=gMPSPL lab=slice_on}
C {devices/lab_pin.sym} 1020 70 0 0 {name=sMPSPL lab=plate}
C {devices/lab_pin.sym} 1020 130 0 0 {name=dMPSPL lab=vref}
C {devices/lab_pin.sym} 1020 100 0 0 {name=bMPSPL lab=vdd}
T {Cs 1 pF, one 22.4 um unit: kT/C 64 uV, and 30 pA on x moves it 1.2 mV in 40 us} 1100 -20 0 0 0.2 0.2 {}
T {top plate on x} 1100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=CS W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l2 lab=plate}
T {nothing but NMOS touches x: an off PMOS leaks nanoamperes at 85 C} 1200 20 0 0 0.2 0.2 {}
T {S_az 0.42 / 0.15, the smallest NMOS: the least charge on x when it opens} 1200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MNAZ L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=gMNAZ lab=az_on}
C {devices/lab_pin.sym} 1220 120 0 0 {name=dMNAZ lab=x}
C {devices/lab_pin.sym} 1220 180 0 0 {name=sMNAZ lab=slice_y}
C {devices/lab_pin.sym} 1220 150 0 0 {name=bMNAZ lab=vss}
T {S_x 0.42 / 1: it opens while S_az holds x, so its charge does not matter, and the long channel leaks less in the float} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 150 0 0 {name=MNX L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 150 0 0 {name=gMNX lab=cal_b}
C {devices/lab_pin.sym} 1370 120 0 0 {name=dMNX lab=x}
C {devices/lab_pin.sym} 1370 180 0 0 {name=sMNX lab=vss}
C {devices/lab_pin.sym} 1370 150 0 0 {name=bMNX lab=vss}
T {slicer inverter: strong lvt NMOS, long weak lvt PMOS, rests near 0.5 V where S_az passes} 200 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MNSL L=1 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=gMNSL lab=x}
C {devices/lab_pin.sym} 220 370 0 0 {name=dMNSL lab=slice_y}
C {devices/lab_pin.sym} 220 430 0 0 {name=sMNSL lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=bMNSL lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MPSL L=8 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 300 0 0 {name=gMPSL lab=x}
C {devices/lab_pin.sym} 220 270 0 0 {name=sMPSL lab=vdd}
C {devices/lab_pin.sym} 220 330 0 0 {name=dMPSL lab=slice_y}
C {devices/lab_pin.sym} 220 300 0 0 {name=bMPSL lab=vdd}
T {replica of the slicer inverter: it trips where the slicer rests, so the stages after it add almost no offset} 200 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MNRP L=1 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=gMNRP lab=slice_y}
C {devices/lab_pin.sym} 420 370 0 0 {name=dMNRP lab=replica_y}
C {devices/lab_pin.sym} 420 430 0 0 {name=sMNRP lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=bMNRP lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MPRP L=8 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=gMPRP lab=slice_y}
C {devices/lab_pin.sym} 420 270 0 0 {name=sMPRP lab=vdd}
C {devices/lab_pin.sym} 420 330 0 0 {name=dMPRP lab=replica_y}
C {devices/lab_pin.sym} 420 300 0 0 {name=bMPRP lab=vdd}
T {long channels hold these two to a few uA while az leaves replica_y mid-rail: the cell draws under 5 uA in az} 600 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNLM L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=gMNLM lab=replica_y}
C {devices/lab_pin.sym} 620 370 0 0 {name=dMNLM lab=limit_y}
C {devices/lab_pin.sym} 620 430 0 0 {name=sMNLM lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=bMNLM lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPLM L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=gMPLM lab=replica_y}
C {devices/lab_pin.sym} 620 270 0 0 {name=sMPLM lab=vdd}
C {devices/lab_pin.sym} 620 330 0 0 {name=dMPLM lab=limit_y}
C {devices/lab_pin.sym} 620 300 0 0 {name=bMPLM lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNRS L=2 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=gMNRS lab=limit_y}
C {devices/lab_pin.sym} 820 370 0 0 {name=dMNRS lab=cmp}
C {devices/lab_pin.sym} 820 430 0 0 {name=sMNRS lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=bMNRS lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPRS L=1 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=gMPRS lab=limit_y}
C {devices/lab_pin.sym} 820 270 0 0 {name=sMPRS lab=vdd}
C {devices/lab_pin.sym} 820 330 0 0 {name=dMPRS lab=cmp}
C {devices/lab_pin.sym} 820 300 0 0 {name=bMPRS lab=vdd}
T {estimated wire loads, removed once drawn} 1000 220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 300 0 0 {name=Cwire_plate value=30f}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l3 lab=plate}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 1100 300 0 0 {name=Cwire_x value=5f}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 1200 300 0 0 {name=Cwire_pd value=30f}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 1300 300 0 0 {name=Cwire_cal_b value=10f}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l9 lab=cal_b}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l10 lab=vss}
T {pd_on = on and not cal: S_pd closes only in amplify, S_park and S_short close in calibration and in standby} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPON L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=gMPON lab=on}
C {devices/lab_pin.sym} 20 670 0 0 {name=sMPON lab=vdd}
C {devices/lab_pin.sym} 20 730 0 0 {name=dMPON lab=on_b}
C {devices/lab_pin.sym} 20 700 0 0 {name=bMPON lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNON L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=gMNON lab=on}
C {devices/lab_pin.sym} 20 770 0 0 {name=dMNON lab=on_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=sMNON lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=bMNON lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPPD0 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 700 0 0 {name=gMPPD0 lab=cal}
C {devices/lab_pin.sym} 220 670 0 0 {name=sMPPD0 lab=vdd}
C {devices/lab_pin.sym} 220 730 0 0 {name=dMPPD0 lab=pd_on_mid}
C {devices/lab_pin.sym} 220 700 0 0 {name=bMPPD0 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPPD1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=gMPPD1 lab=on_b}
C {devices/lab_pin.sym} 220 770 0 0 {name=sMPPD1 lab=pd_on_mid}
C {devices/lab_pin.sym} 220 830 0 0 {name=dMPPD1 lab=pd_on}
C {devices/lab_pin.sym} 220 800 0 0 {name=bMPPD1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNPD0 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=gMNPD0 lab=cal}
C {devices/lab_pin.sym} 320 670 0 0 {name=dMNPD0 lab=pd_on}
C {devices/lab_pin.sym} 320 730 0 0 {name=sMNPD0 lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=bMNPD0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNPD1 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 800 0 0 {name=gMNPD1 lab=on_b}
C {devices/lab_pin.sym} 320 770 0 0 {name=dMNPD1 lab=pd_on}
C {devices/lab_pin.sym} 320 830 0 0 {name=sMNPD1 lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=bMNPD1 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MPPDI L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 700 0 0 {name=gMPPDI lab=pd_on}
C {devices/lab_pin.sym} 420 670 0 0 {name=sMPPDI lab=vdd}
C {devices/lab_pin.sym} 420 730 0 0 {name=dMPPDI lab=pd_on_b}
C {devices/lab_pin.sym} 420 700 0 0 {name=bMPPDI lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNPDI L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=gMNPDI lab=pd_on}
C {devices/lab_pin.sym} 420 770 0 0 {name=dMNPDI lab=pd_on_b}
C {devices/lab_pin.sym} 420 830 0 0 {name=sMNPDI lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=bMNPDI lab=vss}
