ref_hold track and hold on both capacitors

vvdd vdd 0 {vdd}

* VREF as the core drives it, about 112 kOhm and 2 pF
vsource source 0 0.6
rsource source vref 112k
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

* both switches close at 0.5 us, sample opens at 8 us and track at 10 us
vsample sample 0 pwl(0 0 0.5u 0 0.501u {vdd} 8u {vdd} 8.001u 0)
vtrack track 0 pwl(0 0 0.5u 0 0.501u {vdd} 10u {vdd} 10.001u 0)

xdut vdd 0 vref sample track held tracked ref_hold

.control
set num_threads=1
save v(vref) v(held) v(tracked)
tran 2n 14u

* track error before each switch opens, then the step that opening leaves
let held_tracking = -1
let held_source = -1
let held_kept = -1
let tracked_tracking = -1
let tracked_source = -1
let tracked_kept = -1
meas tran held_tracking find v(held) at=7.95u
meas tran held_source find v(vref) at=7.95u
meas tran tracked_tracking find v(tracked) at=9.95u
meas tran tracked_source find v(vref) at=9.95u
meas tran held_kept find v(held) at=13.5u
meas tran tracked_kept find v(tracked) at=13.5u
if held_tracking lt 0 | held_source lt 0 | held_kept lt 0 | tracked_tracking lt 0 | tracked_source lt 0 | tracked_kept lt 0
  echo "hold: a measure failed"
  quit 1
end
let held_track_error_mv = (held_tracking - held_source) * 1e3
let held_step_mv = (held_kept - held_source) * 1e3
let tracked_track_error_mv = (tracked_tracking - tracked_source) * 1e3
let tracked_step_mv = (tracked_kept - tracked_source) * 1e3
let step_difference_mv = held_step_mv - tracked_step_mv
echo "held_track_error_mv = $&held_track_error_mv"
echo "held_step_mv = $&held_step_mv"
echo "tracked_track_error_mv = $&tracked_track_error_mv"
echo "tracked_step_mv = $&tracked_step_mv"
echo "step_difference_mv = $&step_difference_mv"
.endc
.end
