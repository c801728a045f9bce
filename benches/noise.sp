spancal reference output noise

.include $ROOT/spice/ref_analog.sp

* supply through 10 ohm, the noise input
vsup supply 0 dc {vdd} ac 1
rsup supply vdd 10

* settled control levels, mid code 10000, close to the matched search result
vswap swap 0 0
vsample sample 0 0
vtrack track 0 0
vstrobe strobe 0 0
vhalf half 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* the IP and its load
xdut vdd 0 vref swap sample track strobe code4 code3 code2 code1 code0 half cmp ready ref_analog
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

.control
set num_threads=1

* Keep this section free of save commands, because a save list leaves
* .noise with no data.

* check the operating point
op
let vref_op = v(vref)
echo "noise: VREF at the operating point $&vref_op V"
if vref_op lt 0.5
  echo "noise: VREF below 0.5 V, the core did not start"
  quit 1
end

* The summary count of 1 makes ngspice keep every device's own density
* in noise1, next to onoise_spectrum.
noise v(vref) vsup dec 20 100 1meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* sum the pair and the tap resistors in power
* benches/noise.py writes the terms of the netlist's own devices in place of
* the next line, because an extracted core names its devices otherwise.
* device terms

* find the points either side of 10 kHz
let target = 1e4
let upper = -1
let index = 1
while index < length(frequency)
  if frequency[index] ge target
    let upper = index
    break
  end
  let index = index + 1
end
if upper < 1
  echo "noise: 10 kHz is outside the sweep"
  quit 1
end
let lower = upper - 1

* interpolate the powers in log frequency
let weight = (log(target) - log(frequency[lower])) / (log(frequency[upper]) - log(frequency[lower]))
let total_10k = power_total[lower] + weight * (power_total[upper] - power_total[lower])
let pair_10k = power_pair[lower] + weight * (power_pair[upper] - power_pair[lower])
let taps_10k = power_taps[lower] + weight * (power_taps[upper] - power_taps[lower])
if total_10k le 0 | pair_10k lt 0 | taps_10k lt 0
  echo "noise: densities at 10 kHz not found"
  quit 1
end

* Poly resistors that make no noise would pass this bench silently.
if taps_10k le 0
  echo "noise: the tap resistors make no noise"
  quit 1
end

let vn_10k_uv = sqrt(total_10k) * 1e6
let vn_pair_uv = sqrt(pair_10k) * 1e6
let vn_taps_uv = sqrt(taps_10k) * 1e6
let share_pair = pair_10k / total_10k
let share_taps = taps_10k / total_10k
echo "vn_10k_uv = $&vn_10k_uv"
echo "vn_pair_uv = $&vn_pair_uv"
echo "vn_taps_uv = $&vn_taps_uv"
echo "share_pair = $&share_pair"
echo "share_taps = $&share_taps"
.endc
.end
