Calibration logic in d_cosim, smoke test
* Run from the project's root after make logic: ngspice -b tests/cases/cosim_smoke.sp
* A behavioural stand-in replaces the analog: cmp is high while the code is below 19.5,
* so the search must end at 10011 with half set.

.param vdd=1.8

* clock, reset and ready
vclk clk 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
vrst rst_n 0 pwl(0 0 2u 0 2.001u {vdd})
vready ready 0 pwl(0 0 5u 0 5.001u {vdd})

* analog to digital at one threshold, because a band between in_low and in_high
* gives x on every edge and Icarus counts 0 to x and x to 1 as two rising edges
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
abridge [clk rst_n ready] [clk_d rst_n_d ready_d] to_digital

* calibration logic, din = {cmp, ready, rst_n, clk} and dout = {done, half, code, strobe, track, sample, swap}
.model ref_cal_vvp d_cosim delay=500p simulation="ivlng" sim_args=["build/rtl/ref_cal_cosim.vvp"]
acal [cmp_d ready_d rst_n_d clk_d] [done_d half_d code4_d code3_d code2_d code1_d code0_d strobe_d track_d sample_d swap_d] ref_cal_vvp

* digital to analog with 1 ns edges
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
aout [done_d half_d code4_d code3_d code2_d code1_d code0_d strobe_d track_d sample_d swap_d]
+ [done half code4 code3 code2 code1 code0 strobe track sample swap] to_analog

* stand-in for the trim DAC and the comparator
bcode value 0 v = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
vtarget target 0 19.5
.model threshold adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
acmp [%vd(target value)] [cmp_d] threshold

.control
set num_threads=1
save done half strobe value
tran 10n 95u 0 10n
meas tran done_at when v(done)=0.9 rise=1
meas tran fifth_strobe_at when v(strobe)=0.9 rise=5
meas tran code_final find v(value) at=94u
meas tran half_final find v(half) at=94u
if length(done_at) = 1 & length(fifth_strobe_at) = 1 & length(code_final) = 1 & length(half_final) = 1
  let done_us = done_at * 1e6
  let half_bit = half_final / 1.8
  echo "done rises at $&done_us us"
  echo "final code $&code_final (expected 19), half $&half_bit"
else
  echo "smoke test incomplete: done, the fifth strobe or the final code was not measured"
end
.endc
.end
