* logic levels for amplify mode at the untrimmed code 100000, each through 1 kOhm
ven en_drive 0 {vdd}
ren en_drive en 1k
vcal cal_drive 0 0
rcal cal_drive cal 1k
vaz az_drive 0 0
raz az_drive az 1k
vt5 t5_drive 0 {vdd}
rt5 t5_drive t5 1k
vt4 t4_drive 0 0
rt4 t4_drive t4 1k
vt3 t3_drive 0 0
rt3 t3_drive t3 1k
vt2 t2_drive 0 0
rt2 t2_drive t2 1k
vt1 t1_drive 0 0
rt1 t1_drive t1 1k
vt0 t0_drive 0 0
rt0 t0_drive t0 1k
