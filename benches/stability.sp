spancal reference loop gain

* supply through 10 ohm
vsup supply 0 {vdd}
rsup supply vdd 10

* control levels, set as 0 or 1 by the control section and scaled to the supply
vswap swap_level 0 0
vcode4 code4_level 0 0
vcode3 code3_level 0 0
vcode2 code2_level 0 0
vcode1 code1_level 0 0
vcode0 code0_level 0 0
eswap swap 0 swap_level 0 {vdd}
ecode4 code4 0 code4_level 0 {vdd}
ecode3 code3 0 code3_level 0 {vdd}
ecode2 code2 0 code2_level 0 {vdd}
ecode1 code1 0 code1_level 0 {vdd}
ecode0 code0 0 code0_level 0 {vdd}
vsample sample 0 0
vtrack track 0 0
vstrobe strobe 0 0
vhalf half 0 0

* ref_analog with the op-amp output split from the gate line
xcore vdd 0 gate drive s1 s2 swap vref ref_core
xtrim vdd 0 gate code4 code3 code2 code1 code0 half s1 s2 ref_trimdac
xstart vdd 0 gate ready ref_startup
xhold vdd 0 vref sample track held tracked ref_hold
xcmp vdd 0 tracked held strobe cmp ref_comparator
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

* double injection at the break, v(gate) = v(drive) + vinj
vinj gate drive dc 0 ac 0
iinj 0 drive dc 0 ac 0

.control
set num_threads=1
save gate drive vinj#branch vref

* state 0 at code 0
alter vinj acmag=1
ac dec 20 10 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let tv = -ac1.drive/ac1.gate
let ib = -vinj#branch
let ti = (1 - ib)/ib
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_state0_code0.txt tv_re tv_im ti_re ti_im
alter iinj acmag=0

* state 0 at code 31
alter vcode4 dc=1
alter vcode3 dc=1
alter vcode2 dc=1
alter vcode1 dc=1
alter vcode0 dc=1
alter vinj acmag=1
ac dec 20 10 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let tv = -ac3.drive/ac3.gate
let ib = -vinj#branch
let ti = (1 - ib)/ib
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_state0_code31.txt tv_re tv_im ti_re ti_im
alter iinj acmag=0

* state 1 at code 31
alter vswap dc=1
alter vinj acmag=1
ac dec 20 10 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let tv = -ac5.drive/ac5.gate
let ib = -vinj#branch
let ti = (1 - ib)/ib
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_state1_code31.txt tv_re tv_im ti_re ti_im
alter iinj acmag=0

* state 1 at code 0
alter vcode4 dc=0
alter vcode3 dc=0
alter vcode2 dc=0
alter vcode1 dc=0
alter vcode0 dc=0
alter vinj acmag=1
ac dec 20 10 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let tv = -ac7.drive/ac7.gate
let ib = -vinj#branch
let ti = (1 - ib)/ib
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_state1_code0.txt tv_re tv_im ti_re ti_im
.endc
.end
