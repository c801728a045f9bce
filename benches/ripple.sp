spancal reference supply ripple

.include $ROOT/spice/ref_analog.sp

* supply through 10 ohm, 100 mV 20 MHz square in series from 2 us
vsup supply square {vdd}
vsquare square 0 pulse(0 0.1 2u 1n 1n 24n 50n)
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

* keep the waveforms for ripple_post.py
wrdata ripple.txt v(vref) v(vdd)
.endc
.end
