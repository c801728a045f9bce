spancal reference supply ripple

.include $ROOT/spice/ref_analog.sp

* Supply through 10 ohm, with a square from 0 to 100 mV of 1 ns edges added
* from 2 us. Before 2 us the added source sits at the square's mean, 50 mV,
* so that the square starts without a step of its mean: two pulses, high in
* the first half of each period and low in the second, on 50 mV.
.param period=50n
vsup supply mid {vdd}
vmean mid high_half 0.05
vhigh_half high_half low_half pulse(0 0.05 2u 1n 1n {period/2-1n} {period})
vlow_half low_half 0 pulse(0 -0.05 {2u+period/2} 1n 1n {period/2-1n} {period})
rsup supply vdd 10

* the same mean supply without the square, for the quiet copy
vsup_quiet supply_quiet 0 {vdd+0.05}
rsup_quiet supply_quiet vdd_quiet 10

* code 01111 with half set, as calibration leaves it at tt, in state 0 with
* both switches open, from buffers on each copy's own supply as ref_cal's
* outputs are
vhigh high 0 {vdd}
vlow low 0 0
xbswap low 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
xbsample low 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbtrack low 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbstrobe low 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbc4 low 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbc3 high 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbc2 high 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbc1 high 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbc0 high 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbhalf high 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xqswap low 0 0 vdd_quiet vdd_quiet swap_quiet sky130_fd_sc_hd__buf_2
xqsample low 0 0 vdd_quiet vdd_quiet sample_quiet sky130_fd_sc_hd__buf_2
xqtrack low 0 0 vdd_quiet vdd_quiet track_quiet sky130_fd_sc_hd__buf_2
xqstrobe low 0 0 vdd_quiet vdd_quiet strobe_quiet sky130_fd_sc_hd__buf_2
xqc4 low 0 0 vdd_quiet vdd_quiet code4_quiet sky130_fd_sc_hd__buf_2
xqc3 high 0 0 vdd_quiet vdd_quiet code3_quiet sky130_fd_sc_hd__buf_2
xqc2 high 0 0 vdd_quiet vdd_quiet code2_quiet sky130_fd_sc_hd__buf_2
xqc1 high 0 0 vdd_quiet vdd_quiet code1_quiet sky130_fd_sc_hd__buf_2
xqc0 high 0 0 vdd_quiet vdd_quiet code0_quiet sky130_fd_sc_hd__buf_2
xqhalf high 0 0 vdd_quiet vdd_quiet half_quiet sky130_fd_sc_hd__buf_2

* both copies of the IP, each with a square MIM of cload at 2 fF/um2 and 0.19 fF/um of edge
.param cload=2p
.param cside={(sqrt(0.5776+8*cload/1e-15)-0.76)/4}
xdut vdd 0 vref swap sample track strobe code4 code3 code2 code1 code0 half cmp ready ref_analog
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W={cside} L={cside} MF=1
xquiet vdd_quiet 0 vref_quiet swap_quiet sample_quiet track_quiet strobe_quiet
+ code4_quiet code3_quiet code2_quiet code1_quiet code0_quiet half_quiet cmp_quiet ready_quiet ref_analog
xcload_quiet vref_quiet 0 sky130_fd_pr__cap_mim_m3_1 W={cside} L={cside} MF=1

* Tight tolerances, because at reltol 1e-4 the mean of VREF under the square
* moved by a few tenths of a millivolt with the time step. At reltol 1e-5 and
* 0.5 ns steps the shift came within 0.08 mV at tt of the same run at 1e-6
* and 0.2 ns, and within 0.03 mV at ss_cold of a 30 us run at 1e-6 and 0.2 ns.
.options reltol=1e-5

.control
set num_threads=1
save v(vref) v(vdd) v(vref_quiet)
tran 0.1n 16u 0 0.5n

* check that both copies started before the square
let vref_start = -1
let quiet_start = -1
meas tran vref_start avg v(vref) from=1.5u to=2u
meas tran quiet_start avg v(vref_quiet) from=1.5u to=2u
echo "ripple: VREF before the square $&vref_start V, quiet copy $&quiet_start V"
if vref_start lt 0.5 | quiet_start lt 0.5
  echo "ripple: VREF below 0.5 V, a core did not start"
  quit 1
end

* keep the waveforms for ripple_post.py
wrdata ripple.txt v(vref) v(vdd) v(vref_quiet)
.endc
.end
