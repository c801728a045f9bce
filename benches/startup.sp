spancal reference start-up

.include $ROOT/spice/ref_analog.sp

* supply ramps of 10 us and 1 ms, each through 10 ohm
vfast supply_fast 0 pwl(0 0 10u {vdd})
vslow supply_slow 0 pwl(0 0 1m {vdd})

* reset fast: code 11111, swap state 0
rreset_fast supply_fast vdd_reset_fast 10
esample_reset_fast sample_reset_fast 0 vdd_reset_fast 0 1
xreset_fast vdd_reset_fast 0 vref_reset_fast 0 sample_reset_fast sample_reset_fast 0 vdd_reset_fast vdd_reset_fast vdd_reset_fast vdd_reset_fast vdd_reset_fast 0 cmp_reset_fast ready_reset_fast ref_analog
xcload_reset_fast vref_reset_fast 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

* reset slow: code 11111, swap state 0
rreset_slow supply_slow vdd_reset_slow 10
esample_reset_slow sample_reset_slow 0 vdd_reset_slow 0 1
xreset_slow vdd_reset_slow 0 vref_reset_slow 0 sample_reset_slow sample_reset_slow 0 vdd_reset_slow vdd_reset_slow vdd_reset_slow vdd_reset_slow vdd_reset_slow 0 cmp_reset_slow ready_reset_slow ref_analog
xcload_reset_slow vref_reset_slow 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

* adverse0 fast: code 00000, swap state 0
radverse0_fast supply_fast vdd_adverse0_fast 10
esample_adverse0_fast sample_adverse0_fast 0 vdd_adverse0_fast 0 1
xadverse0_fast vdd_adverse0_fast 0 vref_adverse0_fast 0 sample_adverse0_fast sample_adverse0_fast 0 0 0 0 0 0 0 cmp_adverse0_fast ready_adverse0_fast ref_analog
xcload_adverse0_fast vref_adverse0_fast 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

* adverse0 slow: code 00000, swap state 0
radverse0_slow supply_slow vdd_adverse0_slow 10
esample_adverse0_slow sample_adverse0_slow 0 vdd_adverse0_slow 0 1
xadverse0_slow vdd_adverse0_slow 0 vref_adverse0_slow 0 sample_adverse0_slow sample_adverse0_slow 0 0 0 0 0 0 0 cmp_adverse0_slow ready_adverse0_slow ref_analog
xcload_adverse0_slow vref_adverse0_slow 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

* adverse1 fast: code 11111, swap state 1
radverse1_fast supply_fast vdd_adverse1_fast 10
esample_adverse1_fast sample_adverse1_fast 0 vdd_adverse1_fast 0 1
xadverse1_fast vdd_adverse1_fast 0 vref_adverse1_fast vdd_adverse1_fast sample_adverse1_fast sample_adverse1_fast 0 vdd_adverse1_fast vdd_adverse1_fast vdd_adverse1_fast vdd_adverse1_fast vdd_adverse1_fast 0 cmp_adverse1_fast ready_adverse1_fast ref_analog
xcload_adverse1_fast vref_adverse1_fast 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

* adverse1 slow: code 11111, swap state 1
radverse1_slow supply_slow vdd_adverse1_slow 10
esample_adverse1_slow sample_adverse1_slow 0 vdd_adverse1_slow 0 1
xadverse1_slow vdd_adverse1_slow 0 vref_adverse1_slow vdd_adverse1_slow sample_adverse1_slow sample_adverse1_slow 0 vdd_adverse1_slow vdd_adverse1_slow vdd_adverse1_slow vdd_adverse1_slow vdd_adverse1_slow 0 cmp_adverse1_slow ready_adverse1_slow ref_analog
xcload_adverse1_slow vref_adverse1_slow 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1

.control
set num_threads=1
save v(ready_reset_fast) v(ready_reset_slow) v(ready_adverse0_fast) v(ready_adverse0_slow) v(ready_adverse1_fast) v(ready_adverse1_slow) v(vref_reset_fast) v(vref_reset_slow) v(vref_adverse0_fast) v(vref_adverse0_slow) v(vref_adverse1_fast) v(vref_adverse1_slow) @m.xreset_fast.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xreset_slow.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xadverse0_fast.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xadverse0_slow.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xadverse1_fast.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xadverse1_slow.xstart.xmk.msky130_fd_pr__nfet_01v8[id]
tran 20n 1.1m 0 200n
wrdata startup_vref.txt v(vref_reset_fast) v(vref_reset_slow) v(vref_adverse0_fast) v(vref_adverse0_slow) v(vref_adverse1_fast) v(vref_adverse1_slow)
wrdata startup_ready.txt v(ready_reset_fast) v(ready_reset_slow) v(ready_adverse0_fast) v(ready_adverse0_slow) v(ready_adverse1_fast) v(ready_adverse1_slow)
wrdata startup_kick.txt @m.xreset_fast.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xreset_slow.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xadverse0_fast.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xadverse0_slow.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xadverse1_fast.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xadverse1_slow.xstart.xmk.msky130_fd_pr__nfet_01v8[id]
.endc
.end
