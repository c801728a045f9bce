spancal reference supply rejection

.include $ROOT/spice/ref_analog.sp

* supply through 10 ohm, AC on the source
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
save v(vref) v(vdd) v(xdut.gate)

* check the operating point
op
let vref_op = v(vref)
echo "psrr: VREF at the operating point $&vref_op V"
if vref_op lt 0.5
  echo "psrr: VREF below 0.5 V, the core did not start"
  quit 1
end

ac dec 20 100 1meg

* rejection and gate tracking at 1, 10 and 100 kHz
let rejection_10k = -1e9
let rejection_1k = -1e9
let rejection_100k = -1e9
let follow_10k = -1
let rejection = -20 * log10(mag(v(vref)) / mag(v(vdd)))
let tracking = mag(v(xdut.gate)) / mag(v(vdd))
wrdata psrr.txt rejection
meas ac rejection_10k find rejection at=10k
meas ac rejection_1k find rejection at=1k
meas ac rejection_100k find rejection at=100k
meas ac follow_10k find tracking at=10k
let failed = 0

if rejection_10k lt -1e8
  echo "psrr: rejection at 10 kHz not measured"
  let failed = 1
else
  let psrr_10k_db = rejection_10k
  echo "psrr_10k_db = $&psrr_10k_db"
end

if follow_10k lt 0
  echo "psrr: gate tracking at 10 kHz not measured"
  let failed = 1
else
  let gate_follow_10k = follow_10k
  echo "gate_follow_10k = $&gate_follow_10k"
end

if rejection_1k lt -1e8
  echo "psrr: rejection at 1 kHz not measured"
  let failed = 1
else
  let psrr_1k_db = rejection_1k
  echo "psrr_1k_db = $&psrr_1k_db"
end

if rejection_100k lt -1e8
  echo "psrr: rejection at 100 kHz not measured"
  let failed = 1
else
  let psrr_100k_db = rejection_100k
  echo "psrr_100k_db = $&psrr_100k_db"
end

if failed > 0
  quit 1
end
.endc
.end
