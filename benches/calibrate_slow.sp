spancal reference power-up with calibration, 1 ms ramp

.include $ROOT/spice/ref_analog.sp

* supply ramp through 10 ohm
vsup supply 0 pwl(0 0 1m {vdd})
rsup supply vdd 10

* power-on reset from the chip, released as the supply passes 1.55 V
vrst rst_src 0 pwl(0 0 {1.55 / vdd * 1m} 0 {1.55 / vdd * 1m + 1n} {vdd})
rrst rst_src rst_in 1k
xbrst rst_in 0 0 vdd vdd rst_buf sky130_fd_sc_hd__buf_2

* 2 MHz clock with 1 ns edges, buffered on vdd
vclk clk_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_src clk_in 50
xbclk clk_in 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_2

* analog to digital at mid supply
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=200p fall_delay=200p
abridge [clk_buf rst_buf ready cmp] [clk_d rst_n_d ready_d cmp_d] to_digital

* calibration logic, din = {cmp ready rst_n clk}
.model ref_cal_vvp d_cosim delay=1n simulation="ivlng" sim_args=["$ROOT/build/rtl/ref_cal_cosim.vvp"]
acal [cmp_d ready_d rst_n_d clk_d] [done_d half_d code4_d code3_d code2_d code1_d code0_d strobe_d track_d sample_d swap_d] ref_cal_vvp

* digital to analog, then buffers on the IP's supply
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=1n t_fall=1n
aout [done_d half_d code4_d code3_d code2_d code1_d code0_d strobe_d track_d sample_d swap_d]
+ [done_l half_l code4_l code3_l code2_l code1_l code0_l strobe_l track_l sample_l swap_l] to_analog
xbdone done_l 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xbhalf half_l 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xbc4 code4_l 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbc3 code3_l 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbc2 code2_l 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbc1 code1_l 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbc0 code0_l 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbstrobe strobe_l 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbtrack track_l 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbsample sample_l 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbswap swap_l 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2

* the IP and its load, a square MIM of cload at 2 fF/um2 and 0.19 fF/um of edge
.param cload=2p
.param cside={(sqrt(0.5776+8*cload/1e-15)-0.76)/4}
xdut vdd 0 vref swap sample track strobe code4 code3 code2 code1 code0 half cmp ready ref_analog
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W={cside} L={cside} MF=1

.control
set num_threads=1
save v(vref) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(sample) v(track) i(vsup)
tran 5n 1.13m 0 20n

* VREF, supply current and the hold switches are read by the post
wrdata calibrate.txt v(vref) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(half)
wrdata calibrate_hold.txt v(vref) v(done) v(sample) v(track) i(vsup)
.endc
.end
