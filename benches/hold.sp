ref_hold track and hold

vvdd vdd 0 {vdd}

* VREF as the core drives it, about 112 kOhm and 2 pF
vsource source 0 0.6
rsource source vref 112k
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

* sample from a logic edge, tracking from 0.5 to 8 us
vsample sample 0 pwl(0 0 0.5u 0 0.501u {vdd} 8u {vdd} 8.001u 0)

xdut vdd 0 vref sample held ref_hold

.control
set num_threads=1
save v(vref) v(held)
tran 2n 12u

* track error before opening, then the step that opening leaves
let tracked = -1
let source_level = -1
let kept = -1
meas tran tracked find v(held) at=7.95u
meas tran source_level find v(vref) at=7.95u
meas tran kept find v(held) at=11u
if tracked lt 0 | source_level lt 0 | kept lt 0
  echo "hold: a measure failed"
  quit 1
end
let track_error_mv = (tracked - source_level) * 1e3
let hold_step_mv = (kept - source_level) * 1e3
echo "track_error_mv = $&track_error_mv"
echo "hold_step_mv = $&hold_step_mv"
.endc
.end
