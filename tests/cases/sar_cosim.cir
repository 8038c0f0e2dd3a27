kurtrim_sar trim search in d_cosim against an ideal comparator

* Offset at the comparator input and trim step, both in mV
.param offset_mv = 0.3
.param step_mv = 1
.param vdd = 1.8

* Clock, enable, standby and the step probe
vclk clk_a 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
ven en_a 0 PWL(0 0 20u 0 20.01u {vdd})
vsleep sleep_a 0 0
vprobe probe_a 0 0

* Ideal trim loop
* Every set bit of t raises the trimmed offset. The slicer sees it half a step
* lower, so the search ends with the trimmed offset within half a step of zero.
bcode code 0 V = (32*v(t5_a) + 16*v(t4_a) + 8*v(t3_a) + 4*v(t2_a) + 2*v(t1_a) + v(t0_a)) / {vdd}
btrim trimmed 0 V = 1m * ({offset_mv} + {step_mv} * (v(code) - 32))
bres res 0 V = v(trimmed) - 0.5m * {step_mv}

* Bridges
* Digital and analog nodes need different names. With a shared name the
* bridge outputs came out at half the supply.
ain_bridge [clk_a en_a sleep_a probe_a] [clk en sleep probe] logic_in
acmp [res] [cmp_settled] slicer
.model logic_in adc_bridge(in_low = {vdd/2} in_high = {vdd/2})
.model slicer adc_bridge(in_low = 0 in_high = 0)

aout_bridge [t5 t4 t3 t2 t1 t0 cal az on done]
+ [t5_a t4_a t3_a t2_a t1_a t0_a cal_a az_a on_a done_a] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vdd})

* Slicer not yet settled
* cmp is inverted while az is high and until 0.1 us before the second clock
* edge after az falls, so a decision on an earlier sample gives a wrong code.
aaz_hold az az_hold az_stretch
.model az_stretch d_buffer(rise_delay = 1n fall_delay = 19.9u)
aunsettled [cmp_settled az_hold] cmp unsettled
.model unsettled d_xor(rise_delay = 1n fall_delay = 1n)

* Search logic
* Vector bits are listed MSB first, and the library path is taken relative to
* the working directory, which must be the project root.
asar [probe sleep cmp en clk] [on az done cal t5 t4 t3 t2 t1 t0] search
.model search d_cosim(simulation = "build/cosim/kurtrim_sar_cosim.so")

.control
set num_threads = 1
set rndseed = 1

* End of the run, start of the window where the code must hold, and the time
* of the final code, all after done. The test moves them with the search's
* parameters. The final code is read just before the end, because a FIND at
* the last time point can fall out of the run by rounding.
set stop = 1000u
set hold = 900u
set final = 999u
tran 100n $stop

* The reset window starts at the first clock edge. Before it the two-state
* model has seen no falling edge on en and still reads code 0.
meas tran ten_rise WHEN v(en_a) = 0.9 RISE = 1
meas tran tcal_rise WHEN v(cal_a) = 0.9 RISE = 1
meas tran tcal_fall WHEN v(cal_a) = 0.9 FALL = 1
meas tran tdone_rise WHEN v(done_a) = 0.9 RISE = 1
meas tran code_reset_min MIN v(code) FROM = 6u TO = 20u
meas tran code_reset_max MAX v(code) FROM = 6u TO = 20u
meas tran code_hold_min MIN v(code) FROM = $hold TO = $stop
meas tran code_hold_max MAX v(code) FROM = $hold TO = $stop
meas tran code_final FIND v(code) AT = $final
meas tran trimmed_final FIND v(trimmed) AT = $final

echo "ten_rise = $&ten_rise"
echo "tcal_rise = $&tcal_rise"
echo "tcal_fall = $&tcal_fall"
echo "tdone_rise = $&tdone_rise"
echo "code_reset_min = $&code_reset_min"
echo "code_reset_max = $&code_reset_max"
echo "code_hold_min = $&code_hold_min"
echo "code_hold_max = $&code_hold_max"
echo "code_final = $&code_final"
echo "trimmed_final = $&trimmed_final"

* waveforms for the clock-by-clock checks, written where the test says
write sar_cosim.raw v(clk_a) v(cal_a) v(az_a) v(on_a) v(done_a) v(code)
.endc

.end
