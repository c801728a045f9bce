comparator decisions, kickback and offset

.param vcm=0.6

* comparator and its output load
xdut vdd 0 inp inn strobe cmp ref_comparator
xload cmp 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
vvdd vdd 0 {vdd}

* inputs as real source nodes, 100 kOhm and 2 pF each
vcm cm 0 {vcm}
vdiff sp cm pwl(0 -5m
+ 2.1u -5m 2.101u 1m
+ 4.1u 1m 4.101u -0.5m
+ 6.1u -0.5m 6.101u 0.5m
+ 8.1u 0.5m 8.101u -5m
+ 10.1u -5m 10.101u 5m
+ 12.1u 5m 12.101u -0.5m
+ 14.1u -0.5m 14.101u 0.1m
+ 16.1u 0.1m 16.101u -0.1m
+ 18.1u -0.1m 18.101u 5m
+ 20.1u 5m 20.101u -1m
+ 22.1u -1m 22.101u 0.5m
+ 24.1u 0.5m 24.101u -6m
+ 120.1u 6m)
rp sp inp 100k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1
rn cm inn 100k
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

* strobe from a logic-like driver, 60 strobes of 500 ns every 2 us
vstrobe sd 0 pulse(0 {vdd} 1.4u 1n 1n 0.5u 2u 60)
rstrobe sd strobe 1k

.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(strobe) v(vdd) i(vvdd)
tran 2n 124u

* supply level for thresholds
let vsup = 0
meas tran vsup find v(vdd) at=1u
let half = vsup / 2
let high = 0.9 * vsup
let failed = 0

* decide time, +1 mV after -5 mV
let decide = -1
meas tran decide trig v(strobe) val=$&half td=3u rise=1 targ v(cmp) val=$&high td=3u rise=1
if decide lt 0
  echo "measure decide_ns failed"
  let failed = failed + 1
else
  let decide_ns = decide * 1e9
  echo "decide_ns = $&decide_ns"
end

* decide time, +0.1 mV after -0.5 mV
let small = -1
meas tran small trig v(strobe) val=$&half td=15u rise=1 targ v(cmp) val=$&high td=15u rise=1
if small lt 0
  echo "measure decide_small_ns failed"
  let failed = failed + 1
else
  let decide_small_ns = small * 1e9
  echo "decide_small_ns = $&decide_small_ns"
end

* count correct decisions over the pattern
let pattern = vector(12)
let pattern[0] = -5
let pattern[1] = 1
let pattern[2] = -0.5
let pattern[3] = 0.5
let pattern[4] = -5
let pattern[5] = 5
let pattern[6] = -0.5
let pattern[7] = 0.1
let pattern[8] = -0.1
let pattern[9] = 5
let pattern[10] = -1
let pattern[11] = 0.5
let correct = 0
let k = 0
while k lt 12
  let at = 2u * k + 1.95u
  let level = -10
  meas tran level find v(cmp) at=$&at
  if level lt -1
    let failed = failed + 1
  end
  let decision = level gt half
  let expected = pattern[k] gt 0
  if decision eq expected
    let correct = correct + 1
  else
    let wrong = pattern[k]
    echo "decision $&k wrong for $&wrong mV"
  end
  let k = k + 1
end
echo "decisions = 12"
echo "correct = $&correct"

* kickback at the +1 mV strobe
let diff = v(inp) - v(inn)
let base_p = -1
let base_n = -1
meas tran base_p find v(inp) at=3.39u
meas tran base_n find v(inn) at=3.39u
let base_d = base_p - base_n
let top_p = -1
let low_p = -1
let top_n = -1
let low_n = -1
let top_d = -1
let low_d = 1
meas tran top_p max v(inp) from=3.39u to=3.95u
meas tran low_p min v(inp) from=3.39u to=3.95u
meas tran top_n max v(inn) from=3.39u to=3.95u
meas tran low_n min v(inn) from=3.39u to=3.95u
meas tran top_d max diff from=3.39u to=3.95u
meas tran low_d min diff from=3.39u to=3.95u
if base_p lt 0 | base_n lt 0 | top_p lt 0 | low_p lt 0 | top_n lt 0 | low_n lt 0 | top_d lt -1 | low_d gt 1
  echo "measure kick failed"
  let failed = failed + 1
else
  let kick_p = max(abs(top_p - base_p), abs(low_p - base_p))
  let kick_n = max(abs(top_n - base_n), abs(low_n - base_n))
  let kick_mv = kick_p * 1e3
  let kick_inn_mv = kick_n * 1e3
  let kick_diff_mv = max(abs(top_d - base_d), abs(low_d - base_d)) * 1e3
  echo "kick_mv = $&kick_mv"
  echo "kick_inn_mv = $&kick_inn_mv"
  echo "kick_diff_mv = $&kick_diff_mv"
end

* offset from the slow ramp, 48 strobes from -6 to +6 mV
let found = 0
let j = 0
let previous = 0
while j lt 48
  let at = 24u + 2u * j + 1.95u
  let strobe_at = 24u + 2u * j + 1.39u
  let level = -10
  let step = 1
  meas tran level find v(cmp) at=$&at
  meas tran step find diff at=$&strobe_at
  if level lt -1 | step eq 1
    let failed = failed + 1
  end
  if found eq 0 & j gt 0 & level gt half
    let offset_mv = (step + previous) * 0.5e3
    let found = 1
  end
  if j eq 0 & level gt half
    echo "offset below -6 mV, ramp starts above the threshold"
    let found = -1
  end
  let previous = step
  let j = j + 1
end
if found eq 1
  echo "offset_mv = $&offset_mv"
else
  echo "offset search found no crossing"
end

* idle supply current with the strobe stopped
let idle = 1
meas tran idle avg i(vvdd) from=122u to=124u
if idle eq 1
  echo "measure iq_na failed"
  let failed = failed + 1
else
  let iq_na = -idle * 1e9
  echo "iq_na = $&iq_na"
end

echo "failed_measures = $&failed"
.endc
.end
