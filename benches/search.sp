* bench clock, enable and the trim search in Verilator, driving the analog pins
* The deck that includes this file drives sleep and probe.
vclk clk_source 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk clk_source clk_drive 1k
cclk clk_drive 0 50f
ven en_drive 0 pwl(0 0 20u 0 20.01u {vdd})
ren en_drive en 1k
cen en 0 50f

* Digital nodes carry a _d suffix, because a bridge that shares its node name
* with an analog net drives it to half the supply.
ain_bridge [clk_drive en cmp sleep probe] [clk_d en_d cmp_d sleep_d probe_d] logic_in
.model logic_in adc_bridge(in_low = {vdd/2} in_high = {vdd/2})
asar [probe_d sleep_d cmp_d en_d clk_d] [on_d az_d done_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] search
.model search d_cosim(simulation = "$ROOT/build/cosim/kurtrim_sar_cosim.so")
aout_bridge [t5_d t4_d t3_d t2_d t1_d t0_d cal_d az_d on_d done_d]
+ [t5_drive t4_drive t3_drive t2_drive t1_drive t0_drive cal_drive az_drive on_drive done] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n)

* standard-cell drive into the analog pins
rt5 t5_drive t5 1k
rt4 t4_drive t4 1k
rt3 t3_drive t3 1k
rt2 t2_drive t2 1k
rt1 t1_drive t1 1k
rt0 t0_drive t0 1k
rcal cal_drive cal 1k
raz az_drive az 1k
ron on_drive on 1k
