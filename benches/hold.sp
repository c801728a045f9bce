hold test
xdut vdd 0 vref 0 held ref_hold
vvdd vdd 0 {vdd}
vr vref 0 0.6
.control
set num_threads=1
op
let r = v(held)
print r
echo "held_v = $&r"
.endc
.end
