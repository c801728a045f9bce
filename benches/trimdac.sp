Trim DAC code sweep

* stand in for the core's master
vvdd vdd 0 {vdd}
xmaster gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ibias gate 0 3.3u

* measure the DAC's own supply current
vsupply vdd vdac 0
xdut vdac 0 gate code4 code3 code2 code1 code0 half s1 s2 ref_trimdac

* drive the bits from a swept level, each through 1 kOhm
vcode level 0 0
bcode4 drive4 0 v = {vdd} * (floor((v(level) + 0.5) / 16) - 2 * floor((v(level) + 0.5) / 32))
bcode3 drive3 0 v = {vdd} * (floor((v(level) + 0.5) / 8) - 2 * floor((v(level) + 0.5) / 16))
bcode2 drive2 0 v = {vdd} * (floor((v(level) + 0.5) / 4) - 2 * floor((v(level) + 0.5) / 8))
bcode1 drive1 0 v = {vdd} * (floor((v(level) + 0.5) / 2) - 2 * floor((v(level) + 0.5) / 4))
bcode0 drive0 0 v = {vdd} * (floor(v(level) + 0.5) - 2 * floor((v(level) + 0.5) / 2))
rcode4 drive4 code4 1k
rcode3 drive3 code3 1k
rcode2 drive2 code2 1k
rcode1 drive1 code1 1k
rcode0 drive0 code0 1k
vhalf drivehalf 0 0
rhalf drivehalf half 1k

* hold the op-amp sources
vs1 s1 0 1.1
vs2 s2 0 1.1

.control
set num_threads=1
save i(vs1) i(vs2) i(vsupply) v(gate) v(vdd)

* sweep the codes at 1.1 V with half low
dc vcode 0 31 1
let diff = i(vs2) - i(vs1)
if length(diff) <> 32
  echo "trimdac: code sweep incomplete"
  quit 1
end
let span = diff[31] - diff[0]
let step = span / 31
let unit_na = span / 62 * 1e9
let steps = diff[1,31] - diff[0,30]
let dnl_max_lsb = maximum(abs(steps / step - 1))
let diff_code0_na = diff[0] * 1e9
let diff_code31_na = diff[31] * 1e9
let i_vdd_ua = mean(i(vsupply)) * 1e6
let i_total_ua = mean(i(vsupply) - i(vs1) - i(vs2)) * 1e6
let gate_v = mean(v(gate))
let supply_v = v(vdd)[0]
set span110 = "$&span"
set step110 = "$&step"
echo "unit_na = $&unit_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "diff_code0_na = $&diff_code0_na"
echo "diff_code31_na = $&diff_code31_na"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_total_ua = $&i_total_ua"
echo "gate_v = $&gate_v"

* repeat with half high
alter vhalf dc = $&dc1.supply_v
dc vcode 0 31 1
let diffhalf = i(vs2) - i(vs1)
if length(diffhalf) <> 32
  echo "trimdac: half sweep incomplete"
  quit 1
end
let half_step_lsb = mean(diffhalf - dc1.diff) / $step110
echo "half_step_lsb = $&half_step_lsb"
alter vhalf dc = 0

* compare full scale with the sources high and low
alter vs1 dc = 1.42
alter vs2 dc = 1.42
dc vcode 0 31 1
let diffhigh = i(vs2) - i(vs1)
if length(diffhigh) <> 32
  echo "trimdac: sweep at 1.42 V incomplete"
  quit 1
end
let headroom_error_pct = ((diffhigh[31] - diffhigh[0]) / $span110 - 1) * 100
echo "headroom_error_pct = $&headroom_error_pct"

alter vs1 dc = 0.9
alter vs2 dc = 0.9
dc vcode 0 31 1
let difflow = i(vs2) - i(vs1)
if length(difflow) <> 32
  echo "trimdac: sweep at 0.9 V incomplete"
  quit 1
end
let headroom_low_error_pct = ((difflow[31] - difflow[0]) / $span110 - 1) * 100
echo "headroom_low_error_pct = $&headroom_low_error_pct"
.endc
.end
