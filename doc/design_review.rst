Design review
=============

The plan was reviewed against the specification before the circuit was drawn up, by reading and hand calculation. The table keeps each finding with its failing case, its severity, the fix, and the test or run that covers it. The last column says whether that run has been made on the present schematics, and what it gave. A run named "signoff sim" was made with ``signoff sim signoff/spancal_ref.toml BENCH --corner CORNER`` at tt, ss_cold and ff_hot, and the crossings are those of doc/crossings.md. DR12 and DR13 come from a second reading of the plan. DR14 comes from re-running the first circuit with cases that its benches did not hold, and DR15 to DR19 from a review of the changed plan. DR20 to DR27 come from re-running the signed-off circuit over mismatch and with other loads, supplies and timing, DR28 to DR32 from a review of the plan's modes, output filter and TC trim, and DR33 from the crossings run again on the resized core. A run named "CI" is ``signoff run signoff/spancal_ref.toml``, on ref_core drawn and extracted with the other leaves as schematics.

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
     - Made in CI. PSRR at 10 kHz is 52.8 to 55.3 dB, and v(gate)/v(vdd) is 1.001. At the seven crossings it is 46.7 to 56.3 dB (doc/crossings.md).
   * - DR2
     - serious
     - With 1 pF from the gate line to vdd, the second stage's 1/gm loads the line and a 20 MHz supply square reaches OUT's VSG, giving 3.6 to 17 mV p-p on VREF.
     - As DR1, and OUT takes its gate through an RC (RO, 100 kOhm, and the MOS capacitor CO) to vdd.
     - ripple bench with the square on vdd at every corner, and once at ff, 1.62 V, 100 C with low passives.
     - Made in CI on the extracted core, 2.34 to 2.69 mV p-p with 2 pF, and at most 2.97 mV p-p at five of the seven crossings (ss, 1.62 V, -40 C with low passives); the other two give no value (doc/crossings.md).
   * - DR3
     - serious
     - R2 and R4 shunt the core nodes, so the gain G from op-amp offset to VREF is 12 to 21 rather than 10, and noise and trim step grow with it.
     - Q2 : Q1 = 24, k = 0.82, branches near 6 uA, giving G near 12.
     - tempco prints gain_g and trim_step_mv at every corner.
     - Made with signoff sim (tempco). G is 12.90 to 12.94 and the trim step 2.87 to 3.23 mV.
   * - DR4
     - serious
     - The tap ratio R2a : R2b is outside the swap, and at k = 0.5 its mismatch alone gives about 3 mV at VREF.
     - k = 0.82, R2b in four segments of 520 um2 (2,080 um2 per side) and R2a of 456 um2.
     - tapratio bench, one R2b raised 0.1 %, and the mismatch bench.
     - Made at tt with signoff sim (tapratio). VREF moves by 1.51 mV after the search, against 1.30 mV predicted from G VB k (1 - k) x 0.1 %, the rest coming from the larger R2 on that side. The resistors are now as DR15 asks, and the 200-sample mismatch record (doc/mismatch.md) gives the sigma after calibration.
   * - DR5
     - serious
     - The tap resistors' thermal noise was missing from the budget and brings the total to about 1.1 uV/rtHz.
     - k = 0.82 and branches near 6 uA cut the taps' share.
     - noise bench at 27 and 100 C, printing the shares of the taps and of the pair.
     - Made in CI. At tt the output noise is 0.65 uV/rtHz at 27 C and 0.74 uV/rtHz at 100 C, with shares of 0.20 to 0.21 from the pair and 0.17 from the taps. The worst of the crossings is 0.79 uV/rtHz (ff, 1.98 V, 100 C with high passives).
   * - DR6
     - serious
     - Below about 0.6 of the final current at ss_cold the PNPs do not conduct, so the op-amp sees only its offset and the core can fall back to zero after release.
     - Reset code 11111, which raises the current in state 0, held through the wait. ref_startup lets go near 0.7 of the final current.
     - startup bench at the reset code, with recorded cases at the adverse code ends (00000 in state 0, 11111 in state 1) and both ramps.
     - Made with signoff sim at tt, ss_cold and ff_hot on the extracted core. Every case starts. At ss_cold the adverse cases reach 1 % in 40.7 us (10 us ramp) and 899 us (1 ms ramp), the reset code in 33.3 and 909 us.
   * - DR7
     - moderate
     - Calibration tied only to a fixed wait after rst_n can run with the supply still at 1.3 V on a 1 ms ramp at ss_cold.
     - ref_startup raises ready when it lets go, and the wait counts from rst_n and ready both high.
     - logic bench with ready late, and a recorded calibrate run at ss_cold with a 1 ms ramp and rst_n released at 1.55 V.
     - Logic bench made with signoff sim (case late_ready passes). The 1 ms run was made at ss_cold with signoff sim (calibrate_slow): rst_n rises at 957 us, done at 1039 us, and the code is 01111 with half set, the same as from the 10 us ramp, with VREF at 0.5996 V.
   * - DR8
     - moderate
     - pfet_01v8_lvt in the pair has a larger threshold spread and mismatch.
     - The plan's pfet_01v8 pair cannot bias at 1.62 V in this PDK (doc/failures.md), so the pair is pfet_01v8_lvt with its mismatch counted.
     - stability bench at ss_cold, codes 0 and 31, both states.
     - Made in CI. Phase margin 56.1 degrees at ss_cold in both states.
   * - DR9
     - moderate
     - Mirrors sized for matching load the gate line, and the second pole lands near a 1 MHz unity gain.
     - Unity gain kept at 120 to 175 kHz, below the gate line's pole. The master and Q3's mirror are small, because VREF hardly depends on their matching, which keeps that pole high. The settle counts stay at 10 clocks.
     - stability bench at every corner, codes 0 and 31, both states.
     - Made in CI. Worst phase margin 56.1 degrees (ss_cold), 49.6 degrees at the crossings (ss, 1.62 V, -40 C with low passives, a CI row since DR33), unity gain 95 to 162 kHz at the three corners.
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
     - Superseded by DR14. The comparator now weighs two matched MIM capacitors, and the mismatch bench measures its threshold on them near balance.
   * - DR12
     - serious
     - The Miller capacitor couples supply ripple from the gate line into the second stage's input, and the first stage can absorb that current only through an input error. PSRR at 10 kHz would then be near 20 dB.
     - A MIM capacitor CX of the same size as CC from vdd to the load mirror's common gate, so the mirror returns the same current.
     - psrr bench at every corner.
     - Made with signoff sim. With CX 6 % larger than CC, PSRR at 10 kHz was 51.5 to 54.6 dB at the three corners and at least 47.3 dB at the crossings on the schematics. In trial runs at ten corners, CX of 1.025 and 1.075 times CC gave worst cases of 43.7 and 47.2 dB (doc/failures.md). On the extracted core, CI gives 52.8 to 55.3 dB at the three corners, and the crossings at least 46.7 dB (sf, 1.62 V, -40 C), with CX 7.5 % over CC since DR33 (doc/failures.md).
   * - DR13
     - moderate
     - With matched devices the tempco search ends near code 16, where a drift of the trim current cancels. A three-sigma op-amp offset (2.2 mV at the input) needs about 20 net units, and the DAC cells have little headroom at ss_cold.
     - tempco repeats the search and the sweep with one input device's threshold shifted by +2.2 mV and by -2.2 mV, and tc_ppm is the worst of the three. The DAC cells are checked with s1 and s2 at 1.42 V in the trimdac bench.
     - tempco at every corner, trimdac bench.
     - Made with signoff sim, and again with signoff run on the extracted core, where the shifted device is every finger of MP1. The worst TC over the three searches is 12.5 ppm/C (tt) on both, and on the present extracted core at most 15.1 ppm/C at five of the crossings (ss, 1.62 V, -40 C with low passives), with no value at sf, 1.62 V (doc/crossings.md). At tt the matched search gives 10.1 ppm/C and the shifted ones 12.5 and 8.9 ppm/C. The trimdac bench keeps the full-scale current within 0.63 % with s1 and s2 at 1.42 V at tt.
   * - DR14
     - serious (measured)
     - The comparator's second input was the VREF node, and its tail, parked at vss between strobes with the pair's well on it, kicked both inputs at every strobe. The kick divided against the load on VREF, so at tt the calibrated code was 19, 15, 12 and 4 with 1.5, 2, 2.5 and about 9 pF, and VREF 0.615, 0.603, 0.594 and 0.570 V.
     - A second MIM capacitor, matched to the hold capacitor, tracks VREF in state 1 and opens one clock before the strobe, so the comparator weighs two equal isolated capacitors and never touches VREF.
     - calibrate at tt with 1 pF and 5 pF on VREF (rows vref_load_1p and vref_load_5p of the project's configuration), the comparator's threshold on the two capacitors in the mismatch bench, and the new sequence in the logic bench.
     - Made with signoff sim. calibrate ends at 01111 with half set and VREF 0.5965 V at tt with 1, 2 and 5 pF (CI), and with the same code for every load at ss_cold, ff_hot and the seven crossings. The logic bench passes with no failures. Over 200 mismatch samples the comparator's threshold on the two capacitors has a sigma of 3.08 mV.
   * - DR15
     - moderate
     - The budget gave the tap ratio 0.7 mV, but the PDK draws each res_high_po body with 2.06 % / sqrt(W L), so R2a of 456 um2 and R2b of 2,080 um2 a side cost about 2 mV at VREF, and R1 and R3 another 0.9 mV. The row was met (2.94 mV over 30 samples), with the resistors as its largest term.
     - The resistors are restated in units of W = 5.73 um, L = 145 um (831 um2, about 8.16 kOhm): R1 and each R2a of 5 units (4,150 um2), each R2b of 23 units (19,100 um2, k = 23/28 = 0.821) and R3 of 15 units. The calibrated VREF is centred by the unit's length.
     - mismatch bench (30 samples in CI) and the 200-sample record, tapratio.
     - Made. The 200-sample record (doc/mismatch.md) gives a sigma of 3.04 mV after calibration and a mean of 599.87 mV, and its first 30 samples 3.05 mV. On the extracted core the 30 samples that CI runs give 2.23 mV (6.18 mV before calibration), with the comparator's threshold at 3.53 mV sigma. tapratio at tt gives k = 0.8216.
   * - DR16
     - serious
     - A model with code and temperature as parameters cannot be driven by ref_cal in d_cosim, and without a swap input both states give the same VREF, so a calibration on the model would end at 00000 or 11111 whatever the offset.
     - swap, code[4:0] and half are voltage inputs with smooth thresholds, the offset's sign follows swap, and temperature comes from $temperature.
     - the recorded calibration over many offsets on the model, and the model bench.
     - Made. ref_model (model/ref_model.va) takes swap, code[4:0] and half as voltages through tanh thresholds, and the offset and the trim change sign with swap. ``make model-calibration`` runs ref_cal in d_cosim against the model fitted at tt, over 1,000 seeded op-amp offsets (0.51 mV sigma) and comparator thresholds (3.53 mV sigma at VREF). Every run ends with done, the codes span 00111 to 10110 with none at a range end, and VREF after calibration has a sigma of 2.12 mV around 599.62 mV, with every run inside 0.588 to 0.612 V.
   * - DR17
     - moderate
     - The track capacitor, if left open until the first swap, dumps about 170 mV onto VREF, and at ss_cold with 5 pF of load about 1 mV remains after 10 clocks, so the MSB can be cleared wrongly.
     - track closes with sample during reset, the wait and each state-0 phase, and again after a restart when ready drops.
     - logic bench (track high through reset and the wait), calibrate with 5 pF at ss_cold.
     - Made. The logic bench checks track in every state and passes. calibrate at ss_cold with 5 pF ends at 01111 with half set, VREF 0.6012 V.
   * - DR18
     - moderate
     - The model's temperature terms span only 1, T and T ln T, so its physical parameters cannot all be fitted, and a model flat in temperature would pass the 1.5 mV agreement row on a 1.7 mV box.
     - XTI and EG typed in from the PDK, VEB1 and VEB3 read from the core's nodes, and the agreement taken over codes 0, 16 and 31 and both supply ends.
     - model bench at tt, printing the fitted figures and the worst point.
     - Made with signoff sim (model bench) at tt, ss_cold and ff_hot. The fit reads va and vc at code 16 and the swap states at codes 16 and 0, at the corner's supply, and the model is judged at codes 0, 16 and 31 over -40 to 100 C at the supplies of 1.62, 1.80 and 1.98 V other than the corner's own. The worst error is 0.66 mV at tt (code 31, 1.98 V, -40 C), 0.78 mV at ss_cold and 0.75 mV at ff_hot, and 0.86 and 0.76 mV at the crossings sf_lowvdd_cold and fs_lowvdd_hot. The fitted Q1 current goes as T to the power 0.99, as a PTAT current must.
   * - DR19
     - moderate
     - Unit resistor segments that differ from the schematic's lengths fail LVS, because netgen merges series resistors only at equal width and compares length to 1 %.
     - The schematic is restated in whole units of one segment before drawing, so k becomes a ratio of integers (23 : 5).
     - lvs of ref_core in its configuration of kind analog.
     - Made with signoff run signoff/ref_core.toml. The drawn core (layout/ref_core.tcl) matches the restated schematic in LVS, DRC is clean in Magic and KLayout, and the planted fault tests/faults/q2_unwired.patch, which leaves one Q2's emitter unwired, fails LVS as it must. The core's TC alone is 7.8 to 12.9 ppm/C over the three corners.

   * - DR20
     - serious (measured)
     - Drift over mismatch: ten mismatch samples at tt gave 9.9 to 41.7 ppm/C (sigma 8.5, the tempco bench's worst of three searches), one over the 35 ppm/C limit. Most of the spread lay in errors that the swap does not flip, which the tempco bench's +/-2.2 mV threshold shift cannot show.
     - A share record of drift by device group; the largest shares reduced at their source; a TC trim from outside later.
     - a sampled drift record of 30 samples, the share record before and after, and a sampled row in CI.
     - Made (doc/drift.md). The share record ranked Q1, the A against B mirror and the OUT mirror first; Q1 and Q3 became four units in a common-centroid array with 96 Q2, and A, B, OUT and C stacks of two L = 14 um halves. ``make drift-record`` (30 samples at tt, each at its own search, untrimmed): TC 6.98 to 21.36 ppm/C, mean 12.96, sigma 3.55 (from 14.53, 6.16 and worst 29.01 on the core before). ``make shares`` predicts a sigma of 4.43 ppm/C, with A against B now first (6.16 ppm/C). CI's row tc_mismatch (samples 1 to 10) gives 7.17 to 25.44 ppm/C, sigma 5.07 (other dice since the compensation change; 24 samples of the drift record on the present netlist: mean 13.12, sigma 4.20). The TC trim is not built yet; it comes with the modes.
   * - DR21
     - serious (measured)
     - Accuracy over mismatch: 2.92 mV sigma after calibration on 60 samples, about 2.6 mV of it in errors that the swap does not flip; the model's calibration record drew only the op-amp offset and the comparator.
     - The share record covers level too; fixes at the source; the model's record draws the non-flipping spread; the datasheet states the split.
     - mismatch bench and its 200-sample record; the level share record; the model's calibration record against the transistor record.
     - Made. The share record gives a level sigma after calibration of 2.16 mV: A against B 1.45 mV, OUT 0.90 mV, comparator 0.84 mV (from 1.78 with the larger input pair), trim step 0.80 mV. CI's 30 samples give 1.88 mV after calibration and 9.04 mV before (other dice since the compensation change; 2.12 and 7.55 mV over 139 samples of the present netlist). ``make mismatch-long`` (200 samples): 2.00 mV after calibration (from 2.89 mV), 6.90 mV before, 591.62 to 602.88 mV, code sigma 2.46 steps, the comparator's threshold 1.09 mV. ``make model-calibration`` now draws a level that does not flip (1.80 mV sigma, from the share record) beside the op-amp offset and the threshold, and gives 2.14 mV after calibration over 1,000 runs, 0.14 mV from the transistor record (1.01 mV without that level). The datasheet gives the split.
   * - DR22
     - serious (measured)
     - Supply rejection falls to 2.45 dB near 252 kHz at ss_cold, and the output noise is 344 uV rms from 10 Hz to 1 MHz, which the specification's points do not see.
     - An output RC at the pin with a bypass switch.
     - psrr over the whole band, integrated noise.
     - Not built yet. The output filter comes with the modes.
   * - DR23
     - moderate (measured)
     - The calibrate bench read VREF at a fixed window that at ss_cold opened before done, 1.7 mV high.
     - VREF read at a fixed time after done, in a run long enough to settle to 0.1 mV.
     - calibrate at every corner.
     - Made. VREF and the supply current are read 15 to 20 us after done, and the row vref_settled compares that reading with one 25 to 30 us after done: at most 0.00018 mV over the three corners (CI), with done at 89.3 to 104.8 us.
   * - DR24
     - moderate (measured)
     - ready rose five times at tt, first with VREF at 0.38 V.
     - Hysteresis in the start-up's detector, and ready only with the core current near its final value.
     - startup bench printing ready's edges; logic bench with a chattering ready.
     - Made. The start-up has hysteresis on its release, a headroom replica of the op-amp input and a timer; ref_cal waits 16 clocks after ready. CI: one edge of ready at every corner on the 10 us and 1 ms ramps and in the worst adverse case, with VREF at 0.998 to 1.036 of its final value at the first rise on the 10 us ramp and 0.980 to 0.998 on the 1 ms ramp. The logic bench's chatter case passes.
   * - DR25
     - moderate (measured)
     - The 100 mV, 20 MHz square on vdd lowered the calibrated VREF by 1.0 to 1.5 mV, which a peak-to-peak row cannot see.
     - Find the rectifying node and mend it; a row on the mean shift.
     - ripple bench printing the mean shift against a copy without the square, at every corner.
     - Row built (supply_ripple_shift, at most 0.5 mV), unmet and pending. CI: 2.16 mV at tt, 2.45 at ss_cold, 1.65 at ff_hot, against a quiet copy at the same mean supply in the same run. Three attempts (RX before CX, vdd shields, a supply filter) are in doc/failures.md; the best, the filter, gave 1.48 mV at tt and was not kept. A run with the logic's outputs on the quiet supply gave the same shift, so the rectifying node lies inside the analog blocks.
   * - DR26
     - moderate (measured)
     - VREF still moved 0.3 to 0.8 mV in the last 0.5 us before each hold switch opened.
     - Each state settled to a tenth of a step at the opening, by count or by better damping.
     - a printed motion figure; a transient calibration of mismatch samples against their DC search.
     - Figure built (vref_motion, at most 0.3 mV), unmet and pending: CI gives 0.66 to 1.45 mV over the corners (ff_hot worst), 0.94 mV with 1 pF and 1.99 mV with 5 pF at tt. Three attempts are in doc/failures.md; longer counts reached 0.21 mV at ss_cold but 1.23 mV at ff_hot for 12 us more. ``make transient-calibration`` (5 mismatch samples at tt, whole power-ups with the logic in d_cosim on the same dice as the DC search, doc/mismatch.md): 3 samples end at the DC search's code, and 2 one code apart, both where the DC search decided within 0.015 and 0.105 codes of its threshold; VREF's motion before an opening is 0.47 to 1.32 mV on these dice.
   * - DR27
     - minor
     - The curvature plot opened R4 without rebalancing the core, so it showed an unbalanced core at 205 ppm/C.
     - Compare with the core rebalanced to its best first-order TC without R4.
     - the curvature record.
     - Made with ``bash records/run_curvature.sh`` on the extracted core (doc/tempco_curvature.png). With R4 the box TC is 10.20, 9.27 and 11.80 ppm/C at tt, ss_cold and ff_hot. R4 opened alone gives 216 to 220 ppm/C. With R4 opened and R1 scaled by 0.872 to 0.874 until the end-to-end tilt is under 0.2 ppm/C, the code searched again at each step, the core's best first-order TC is 18.19 to 18.55 ppm/C, so the curvature branch takes the TC from about 18.4 to about 10.4 ppm/C.
   * - DR28
     - serious (simulated)
     - A 20 pF filter MIM on VREF with the bypass closed makes the 10 us ramp's start-up 40.5 us at ss_cold.
     - About 2 MOhm and 10 pF.
     - startup at every corner with the filter.
     - Not built yet. The output filter comes with the modes.
   * - DR29
     - serious (calculated)
     - The pin lags VREF by the filter's time constant through the search, so a die near 00000 reaches 1 % only after the settle limit.
     - The bypass closes again for a counted settle after the last decision and before done.
     - calibrate at every corner, and transient calibrations of codes near the range ends.
     - Not built yet. The output filter comes with the modes.
   * - DR30
     - serious (calculated)
     - A retained code applied after the wait, with the bypass opening there, leaves the pin far from its value for too long.
     - Apply a given code a few clocks after ready, settle with the bypass closed, then open it and raise done.
     - keep and wake rows at every corner.
     - Not built yet. The retained code comes with the modes.
   * - DR31
     - serious (reasoned)
     - Swapping the A and B mirror outputs with the op-amp calibrates their ratio at 27 C only; their PTAT tilt remains.
     - Treated as a level fix; drift fixes chosen from the share record.
     - drift-share record before and after each fix.
     - Made. The swap of A and B was not used. The drift fixes (Q1, Q3 and the mirrors' size) were chosen from the share record, and the record after them (doc/drift.md) still ranks A against B first in tilt (6.16 ppm/C), which a TC trim from outside must take.
   * - DR32
     - serious (calculated and simulated)
     - The R4 trim as planned tilts one way only, four bits cannot span the range with corner spread, and small NMOS switches are a large part of their branch at ss, 1.62 V, -40 C.
     - tc[4:0] centred on today's R4, LSB 0.8 % of its conductance, switches sized at ss, 1.62 V, -40 C.
     - TC trim step table at every corner and at res high and low; drift record after the trim.
     - Not built yet. The TC trim comes with the modes.
   * - DR33
     - moderate (simulated)
     - Phase margin 44.1 degrees at ss, 1.62 V, -40 C with low passives.
     - RZ and CC larger, RX larger, CX retuned.
     - loop_pm_lowpass rows (spancal_ref_crossings).
     - Made in CI: 49.6 degrees.
