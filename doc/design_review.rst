Design review
=============

The plan was reviewed against the specification before the circuit was drawn up, by reading and hand calculation. The table keeps each finding with its failing case, its severity, the fix, and the test or run that covers it. The last column says whether that run has been made on the present schematics, and what it gave. A run named "signoff sim" was made with ``signoff sim signoff/spancal_ref.toml BENCH --corner CORNER``, and "signoff run" means the whole configuration. DR12 and DR13 come from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 16 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Run made
   * - DR1
     - serious
     - An NMOS second stage with Miller Cc ties the gate line to vss above the op-amp's dominant pole, so every mirror takes the whole supply ripple. PSRR at 10 kHz comes out near 27 dB.
     - The second stage sinks into the diode-connected PMOS master, so the gate line sits one VSG below vdd at every frequency.
     - psrr bench at every corner, printing v(gate)/v(vdd) at 10 kHz (gate_follow_10k).
     - Made in signoff run at tt, ss_cold and ff_hot. PSRR at 10 kHz is 56.4 to 62.1 dB, and v(gate)/v(vdd) is 1.001 to 1.002.
   * - DR2
     - serious
     - With 1 pF from the gate line to vdd, the second stage's 1/gm loads the line and a 20 MHz supply square reaches OUT's VSG, giving 3.6 to 17 mV p-p on VREF.
     - As DR1, and OUT takes its gate through an RC (RO, 100 kOhm, and the MOS capacitor CO) to vdd.
     - ripple bench with the square on vdd at every corner, and once at ff, 1.62 V, 100 C with low passives.
     - Made in signoff run at the three corners, 0.22 to 0.24 mV p-p, and once at ff, 1.62 V, 100 C with low passives (doc/crossings.md), 0.30 mV p-p.
   * - DR3
     - serious
     - R2 and R4 shunt the core nodes, so the gain G from op-amp offset to VREF is 12 to 21 rather than 10, and noise and trim step grow with it.
     - Q2 : Q1 = 24, k = 0.82, branches near 6 uA, giving G near 12.
     - tempco prints gain_g and trim_step_mv at every corner.
     - Made in signoff run. G is 12.8 to 13.5 and the trim step 2.95 to 3.11 mV.
   * - DR4
     - serious
     - The tap ratio R2a : R2b is outside the swap, and at k = 0.5 its mismatch alone gives about 3 mV at VREF.
     - k = 0.82, R2b in four segments of 520 um2 (2,080 um2 per side) and R2a of 456 um2.
     - tapratio bench, one R2b raised 0.1 %, and the mismatch bench.
     - Made at tt with signoff sim (tapratio). VREF moves by 1.55 mV after the search, against 1.33 mV predicted from G VB k (1 - k) x 0.1 %, the rest coming from the larger R2 on that side. The mismatch bench gives 2.94 mV sigma after calibration over 30 samples. R2a is still below the 1,200 um2 that the plan asks for.
   * - DR5
     - serious
     - The tap resistors' thermal noise was missing from the budget and brings the total to about 1.1 uV/rtHz.
     - k = 0.82 and branches near 6 uA cut the taps' share.
     - noise bench at 27 and 100 C, printing the shares of the taps and of the pair.
     - Made in signoff run. At tt the output noise is 0.74 uV/rtHz at 27 C and 0.84 uV/rtHz at 100 C, with shares of 0.21 from the pair and 0.20 from the taps.
   * - DR6
     - serious
     - Below about 0.6 of the final current at ss_cold the PNPs do not conduct, so the op-amp sees only its offset and the core can fall back to zero after release.
     - Reset code 11111, which raises the current in state 0, held through the wait. ref_startup lets go near 0.7 of the final current.
     - startup bench at the reset code, with recorded cases at the adverse code ends (00000 in state 0, 11111 in state 1) and both ramps.
     - Made in signoff run at tt, ss_cold and ff_hot. Every case starts. At ss_cold the adverse cases reach 1 % in 24.7 us (10 us ramp) and 857 us (1 ms ramp).
   * - DR7
     - moderate
     - Calibration tied only to a fixed wait after rst_n can run with the supply still at 1.3 V on a 1 ms ramp at ss_cold.
     - ref_startup raises ready when it lets go, and the wait counts from rst_n and ready both high.
     - logic bench with ready late, and a recorded calibrate run at ss_cold with a 1 ms ramp and rst_n released at 1.55 V.
     - Logic bench made in signoff run (case late_ready passes). The 1 ms run was made at ss_cold with signoff sim (calibrate_slow): rst_n rises at 957 us, done at 1037 us, and the code is 01111 with half set, the same as from the 10 us ramp, with VREF at 0.6013 V.
   * - DR8
     - moderate
     - pfet_01v8_lvt in the pair has a larger threshold spread and mismatch.
     - The plan's pfet_01v8 pair cannot bias at 1.62 V in this PDK (doc/failures.md), so the pair is pfet_01v8_lvt with its mismatch counted.
     - stability bench at ss_cold, codes 0 and 31, both states.
     - Made in signoff run. Phase margin 55.6 degrees at ss_cold in both states.
   * - DR9
     - moderate
     - Mirrors sized for matching load the gate line, and the second pole lands near a 1 MHz unity gain.
     - Unity gain kept at 120 to 175 kHz, below the gate line's pole. The master and Q3's mirror are small, because VREF hardly depends on their matching, which keeps that pole high. The settle counts stay at 10 clocks.
     - stability bench at every corner, codes 0 and 31, both states.
     - Made in signoff run. Worst phase margin 55.6 degrees (ss_cold), unity gain 121 to 174 kHz.
   * - DR10
     - moderate
     - A plain SAR leaves VREF half a step low on average.
     - Half-weight cell in ref_trimdac, switched on at done.
     - logic bench at offsets of 0 and +/-0.1 step, and the calibrate bench at tt.
     - Made. The logic bench passes those cases, and calibrate at tt ends with half set.
   * - DR11
     - moderate (estimate)
     - Comparator kickback into unequal source impedances gives an offset of 3 to 6 mV at VREF.
     - Hold capacitor matched to the VREF node (2 pF MIM), and the comparator's offset always measured on its real nodes.
     - calibrate transient at tt and ss_cold compared with the DC-search code, and the comparator's offset in the mismatch bench.
     - Made in signoff run. Without mismatch the calibrate transient ends at code 01111 with half set at tt, ss_cold and ff_hot, the code that the DC search finds at each corner. The mismatch bench measures the comparator's threshold on the real VREF and hold nodes in state 1, near balance, with a sigma of 3.6 mV over 30 samples.
   * - DR12
     - serious
     - The Miller capacitor couples supply ripple from the gate line into the second stage's input, and the first stage can absorb that current only through an input error. PSRR at 10 kHz would then be near 20 dB.
     - A MIM capacitor CX of the same size as CC from vdd to the load mirror's common gate, so the mirror returns the same current.
     - psrr bench at every corner.
     - Made in signoff run. With CX 5 % larger than CC, PSRR at 10 kHz is 56.4 to 62.1 dB. In trial runs at the three corners, CX of the same size as CC gave 39 to 46 dB, because the pair's output conductance takes part of the mirrored current.
   * - DR13
     - moderate
     - With matched devices the tempco search ends near code 16, where a drift of the trim current cancels. A three-sigma op-amp offset (2.2 mV at the input) needs about 20 net units, and the DAC cells have little headroom at ss_cold.
     - tempco repeats the search and the sweep with one input device's threshold shifted by +2.2 mV and by -2.2 mV, and tc_ppm is the worst of the three. The DAC cells are checked with s1 and s2 at 1.42 V in the trimdac bench.
     - tempco at every corner, trimdac bench.
     - Made in signoff run. The worst TC over the three searches is 14.8 ppm/C (ff_hot). At tt the matched search gives 12.1 ppm/C and the shifted ones 14.6 and 11.3 ppm/C. The trimdac bench keeps the full-scale current within 0.72 % with s1 and s2 at 1.42 V.
