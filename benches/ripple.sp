spancal reference supply ripple

.include $ROOT/spice/ref_analog.sp

* supply through 10 ohm, 100 mV 20 MHz square in series from 2 us
vsup supply square {vdd}
vsquare square 0 pulse(0 0.1 2u 1n 1n 24n 50n)
rsup supply vdd 10

* settled control levels, mid code 10000, close to the matched search result
vswap swap 0 0
vsample sample 0 0
vstrobe strobe 0 0
vhalf half 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* the IP and its load
xdut vdd 0 vref swap sample strobe code4 code3 code2 code1 code0 half cmp ready ref_analog
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

.control
set num_threads=1
save v(vref) v(vdd)
tran 0.1n 30u 0 0.2n

* check that the core started before the square
let vref_start = -1
meas tran vref_start avg v(vref) from=1.5u to=2u
echo "ripple: VREF before the square $&vref_start V"
if vref_start lt 0.5
  echo "ripple: VREF below 0.5 V, the core did not start"
  quit 1
end

* peak-to-peak over the last 5 us
let vref_high = -1e9
let vref_low = 1e9
let vdd_high = -1e9
let vdd_low = 1e9
meas tran vref_high max v(vref) from=25u to=30u
meas tran vref_low min v(vref) from=25u to=30u
meas tran vdd_high max v(vdd) from=25u to=30u
meas tran vdd_low min v(vdd) from=25u to=30u
if vref_high lt -1e8 | vref_low gt 1e8 | vdd_high lt -1e8 | vdd_low gt 1e8
  echo "ripple: peak-to-peak not measured"
  quit 1
end
let vdd_pp_mv = (vdd_high - vdd_low) * 1e3
echo "vdd_pp_mv = $&vdd_pp_mv"
if vdd_pp_mv lt 90
  echo "ripple: the square did not reach the supply pin"
  quit 1
end
let vref_pp_mv = (vref_high - vref_low) * 1e3
echo "vref_pp_mv = $&vref_pp_mv"
.endc
.end
