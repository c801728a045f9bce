# spancal reference datasheet

spancal reference gives a 0.6 V reference voltage for the reference input of a pipeline ADC on SKY130. It is a curvature-compensated bandgap whose op-amp offset is removed at every power-up. You supply it from the chip's 1.8 V rail, give it a 2 MHz clock and the power-on reset, and read done when VREF is trimmed. No fuses or stored code are needed.

The core holds one current in two bipolar branches. A third PNP at the temperature-flat branch current, with R4 from both core nodes into it, cancels the VT ln T bow of the emitter voltage, so VREF moves by about 1 mV from -40 to 100 C. At power-up the calibration logic swaps the op-amp's input pair and mirror load, samples VREF in one state and tracks it in the other on matched MIM capacitors, has a StrongARM comparator weigh the two, and sets a 5-bit current trim by successive approximation. A half-weight cell then centres the residual.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, may be shared with switching logic |
| vss | supply | ground |
| vref | output | reference voltage, 0.6 V, for a capacitive load of 1 to 5 pF |
| clk | input | calibration clock, 2 MHz |
| rst_n | input | active-low reset, the chip's power-on reset |
| done | output | high when calibration has ended and VREF is trimmed |
| code[4:0] | output | the trim code that calibration kept, for test |

The internal signals swap, sample, track, strobe, half, cmp and ready pass between the analog top level (ref_analog) and the calibration logic (ref_cal) and need no connection from you.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V, fed through up to 10 ohm |
| Temperature | -40 to 100 C |
| Supply ramp | 10 us to 1 ms |
| rst_n | held low until vdd is above 1.55 V |
| clk | 2 MHz, square, on the vdd rail |
| Load on vref | 1 to 5 pF to vss, no DC load; the ripple limit holds from 2 pF |

VREF is the current of the output mirror through R3, so its source resistance at DC is R3, 16 units of about 8.16 kOhm, about 131 kOhm. A resistive load of 13 MOhm already lowers VREF by 1 %. You must buffer VREF for any load that draws current, and keep leakage paths on the vref net small.

The counts of ref_cal are set for a 2 MHz clock, so that VREF settles for five microseconds before each sample. A slower clock only lengthens the sequence. A faster clock shortens the settling and is not covered by the figures below.

## Calibration sequence

After rst_n and ready (from the start-up circuit) are both high, ref_cal waits 16 clocks at the reset code 11111, which starts the core at the end of the trim range that raises its current. It then decides five bits, MSB first. For each trial bit both hold capacitors track VREF in state 0 (10 clocks, 18 for the MSB), the sample switch opens, the op-amp is swapped to state 1 and settles (10 clocks) while the track capacitor follows, the track switch opens, and the comparator is strobed. The bit is kept when VREF in state 1 is above VREF in state 0. At the end ref_cal switches on the half-weight cell, returns to state 0 with both switches open and raises done.

| Phase | Clocks | Time at 2 MHz |
|---|---|---|
| ready synchronised | 2 | 1 us |
| wait at 11111 | 16 | 8 us |
| MSB trial | 31 | 15.5 us |
| each of the other four trials | 23 | 11.5 us |
| total from ready to done | 141 | 70.5 us |

The start-up raises ready once, with the core current near its final value (one edge at every corner, with VREF at 0.98 to 1.02 of its final value at that rise). From a 10 us supply ramp, the core has started (VREF within 1 % at the reset code) 21.7 to 33.3 us after the ramp starts (startup), and calibration is done with VREF within 1 % of its final value 89.8 to 105.3 us after the ramp starts (calibrate, all corners). If ready drops before done (a supply dip), ref_cal returns to the reset code and starts again.

VREF has not fully stopped moving when the hold switches open: over the 0.5 us before an opening it still moves by 0.60 to 1.40 mV over the corners with 2 pF, 0.87 mV with 1 pF and 1.85 mV with 5 pF at tt (calibrate), against a design target of 0.3 mV, a tenth of a step. The decisions near balance then depend slightly on timing. A transient calibration of mismatch samples against their DC search is in doc/mismatch.md.

![Power-up at tt](calibrate_tt.png)

The trim range is 15.5 steps either side of the middle, 0.2245 mV a step at the op-amp input and 2.77 mV at VREF at tt (2.60 to 2.94 mV over the corners, tempco). The op-amp's offset has a sigma of 0.51 mV (2.3 steps, offset-share record on the schematics), and the codes that calibration keeps over the 200-sample mismatch record spread by 2.46 steps, so the range covers about 7 sigma.

## Characteristics

The sources are: "extracted" for the whole circuit with ref_core (the core and op-amp) drawn and extracted with its wiring capacitance and the other leaves as schematics, "drawn" for the layout of ref_core alone, "model" for ref_model, "RTL" for ref_cal in Icarus, and "routed" for ref_cal after the OpenROAD flow. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high passives) and ff_hot (ff, 1.98 V, 100 C, low passives). Unless the row names another run, every figure comes from `signoff run signoff/spancal_ref.toml`, the run that CI makes.

| Parameter | Conditions | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| VREF after calibration | tt, 2 pF | 0.594 to 0.606 V | 0.5965 V | tt | extracted |
| VREF after calibration | tt, 1 pF and 5 pF | 0.594 to 0.606 V | 0.5965 V, code 01111 | tt | extracted |
| VREF after calibration | every corner | 0.588 to 0.612 V | 0.5955 to 0.5965 V | ff_hot | extracted |
| Calibration done, VREF within 1 % | from a 10 us ramp | at most 120 us | 89.8 to 105.3 us | ss_cold | extracted |
| VREF settled after done | change from 15-20 us to 25-30 us after done | at most 0.1 mV | under 0.0002 mV | tt | extracted |
| Supply current after calibration | tt | at most 40 uA | 29.7 uA | tt | extracted |
| Temperature coefficient, box | -40 to 100 C, code held from 27 C | at most 35 ppm/C | 12.2 to 13.3 ppm/C | ss_cold | extracted |
| Temperature coefficient, stretch goal | tt | at most 15 ppm/C | 12.5 ppm/C | tt | extracted |
| Temperature coefficient over mismatch | tt, samples 1 to 10, each at its own code | at most 35 ppm/C | 7.2 to 25.4 ppm/C, sigma 5.07 | sample 6 | extracted |
| Temperature coefficient over mismatch (`make drift-record`) | tt, 30 samples | at most 35 ppm/C, sigma at most 5 | 7.0 to 21.4 ppm/C, mean 13.0, sigma 3.55 | sample 15 | extracted |
| VREF sigma after calibration | tt, 30 samples | at most 4 mV | 1.88 mV | tt | extracted |
| VREF sigma before calibration | tt, 30 samples | printed | 9.04 mV | tt | extracted |
| VREF sigma after and before calibration (`make mismatch-long`) | tt, 200 samples | at most 4 mV | 2.00 and 6.90 mV, 591.62 to 602.88 mV | tt | extracted |
| PSRR | 10 kHz | at least 45 dB | 52.8 to 55.3 dB | tt | extracted |
| Ripple on VREF | 100 mV, 20 MHz square, 1 ns edges on vdd, 2 pF on vref; with 1 pF it fails the 3 mV limit (4.58 to 5.28 mV, `signoff sim signoff/spancal_ref.toml ripple --at cload=1p`) | at most 3 mV p-p | 2.34 to 2.69 mV | ff_hot | extracted |
| Shift of VREF's mean under that square | against a copy without it at the same mean supply | at most 0.5 mV (design target) | 1.66 to 2.44 mV, unmet | ss_cold | extracted |
| VREF's motion before a hold switch opens | last 0.5 us, 2 pF; 1 and 5 pF at tt | at most 0.3 mV (design target) | 0.60 to 1.40 mV; 0.87 and 1.85 mV, unmet | ff_hot | extracted |
| Output noise | 10 kHz, 27 and 100 C | at most 1 uV/rtHz | 0.65 and 0.74 uV/rtHz | tt, 100 C | extracted |
| Phase margin | both swap states, codes 0 and 31 | at least 45 deg | 56.1 to 58.2 deg | ss_cold | extracted |
| Phase margin | ss, 1.62 V, -40 C, low passives (spancal_ref_crossings) | at least 45 deg | 49.6 deg | | extracted |
| Loop gain at 10 Hz | both swap states, codes 0 and 31 | at least 10 | 61 to 95 | ff_hot | extracted |
| Start-up | 10 us ramp | at most 40 us | 21.7 to 33.3 us | ss_cold | extracted |
| Start-up | 1 ms ramp | at most 1040 us | 588 to 909 us | ss_cold | extracted |
| Start-up current after start | | at most 50 nA | 0.002 nA | ff_hot | extracted |
| Edges of ready | 10 us and 1 ms ramps, adverse codes | one | one | | extracted |
| Gain from op-amp offset to VREF (G) | every corner | printed | 12.3 | | extracted |
| Trim step at VREF | every corner | printed | 2.60 to 2.94 mV | | extracted |
| Model against transistors | tt, -40 to 100 C, codes 0, 16, 31, 1.62 and 1.98 V | at most 1.5 mV | 0.49 mV | code 31, 1.62 V, 100 C | model and extracted |
| Logic testbench failures | | 0 | 0 | | RTL |
| Unknown outputs after reset | | 0 | 0 | | RTL |
| Setup and hold slack, slow and fast, 5 % derate | | at least 0 ns | 19.3 and 0.112 ns | | routed |
| TC of ref_core alone (`signoff run signoff/ref_core.toml`) | trim sources open | at most 35 ppm/C | 10.3 to 17.4 ppm/C | ff_hot | extracted |
| DRC and LVS of ref_core (`signoff run signoff/ref_core.toml`) | | clean | clean | | drawn |
| Area of ref_core (`signoff run signoff/ref_core.toml`) | | reported | 795.7 x 345.2 um, 274,760 um2 | | drawn |

The two rows marked unmet are the project's own design targets beyond the specification; they stand in signoff/pending with their best figures after three recorded attempts each (doc/failures.md).

Seven more crossings of process, supply, temperature and passives (`bash records/run_crossings.sh`, on the present design with the extracted core) are listed in crossings.md. The phase margin is 49.6 to 62.9 degrees there, worst at ss, 1.62 V, -40 C with low passives, which CI holds as a row; PSRR at 10 kHz is at least 46.7 dB (sf, 1.62 V, -40 C); VREF after calibration stays within 0.5941 to 0.5962 V with 1, 2 and 5 pF; the ripple is at most 2.97 mV (ss, 1.62 V, -40 C, low passives). Three results there miss or give no value and stand in signoff/pending: VREF at the first rise of ready on the 1 ms ramp at fs, 1.62 V (0.656 at -40 C, where VREF rings after the start-up lets go, and 0.501 at 100 C), the tempco bench at sf, 1.62 V (no operating point at -40 C without a transient fall-back) and the ripple bench at ff, 1.98 V, 100 C with high passives and at fs, 1.62 V, 100 C (its mean shift does not settle within the run). The 200-sample mismatch record is in mismatch.md, and the drift records are in drift.md. The calibration record on the model is described under Model below.

## Drift and accuracy over mismatch

A die is one mismatch sample, so drift and accuracy are judged over fixed-seed samples at tt (doc/drift.md, doc/mismatch.md).

Drift: over 30 samples (`make drift-record`, extracted core), each held at the code that its own search finds at 27 C and untrimmed in temperature, the box TC is 6.98 to 21.36 ppm/C, with a mean of 12.96 and a sigma of 3.55 ppm/C. The largest shares of the TC spread (`make shares`) are the A against B mirror (6.16 ppm/C), Q1 (5.57), the OUT mirror (3.27) and the op-amp load (2.82), which neither the swap nor the flat trim removes.

Accuracy: calibration removes what the swap flips, the op-amp's offset, and leaves the rest. The share record splits the calibrated VREF's spread at tt as follows (one-sigma shifts of every device, in RSS):

| Part of the calibrated spread | Sigma at VREF |
|---|---|
| errors that the swap does not flip: A against B mirror 1.45 mV, OUT mirror 0.90 mV, R2 0.37 mV, trim DAC 0.30 mV, Q1 0.21 mV, the rest under 0.12 mV each | 1.80 mV |
| comparator's threshold on the two hold capacitors, as it reaches VREF | 0.84 mV |
| trim step (step / sqrt 12) | 0.80 mV |
| op-amp, after calibration | 0.08 mV |
| all, RSS | 2.16 mV |

Sampled, the 30 samples of CI give 1.88 mV after calibration, 139 samples of `make mismatch-long` on the present netlist 2.12 mV, and its 200 samples drawn before the compensation change (other dice of the same DC circuit) 2.00 mV. The errors that do not flip are the largest part: a smaller comparator threshold or a finer step would take the spread down to about 1.8 mV at most.

## Curves

Each curve is written by a committed script from a recorded run (`make plots`, which writes them into build/plots). The title of each plot names its run and its source.

![VREF against temperature](tempco_curvature.png)

VREF against temperature at the three corners, with the code that calibration finds at 27 C held over the sweep, on the extracted core (records/run_curvature.sh). The upper panel is the design, 9.3 to 11.8 ppm/C. The lower panel has R4A and R4B opened in a copy of the same decks and R1 scaled until the end-to-end tilt is gone (R1 x 0.872 to 0.874, the code searched again at each step), the core's best first-order TC without the curvature branch: 18.2 to 18.5 ppm/C, with VREF's bow about twice that of the design. R4 opened alone, with R1 as drawn, unbalances the core to 216 to 220 ppm/C, so R1 and R4 are set together.

![PSRR against frequency](psrr.png)

Supply rejection from vdd to VREF with 2 pF on VREF (psrr bench, `make plots`, which runs `signoff sim signoff/spancal_ref.toml psrr --corner tt,ss_cold,ff_hot`). The rejection is 58 to 62 dB at 1 kHz and 53 to 55 dB at 10 kHz. It falls to 5.6 dB at ss_cold (251 kHz), 9.3 dB at tt (224 kHz) and 12.3 dB at ff_hot (224 kHz), where the loop's gain has fallen and OUT's gate filter has not yet taken over, and recovers above that. Supply noise in that band must be kept small by the supply itself until the output filter comes with the modes.

![Noise against frequency](noise.png)

Output noise density on VREF (noise bench, `make plots`, at tt and ff_hot, 27 and 100 C), at code 10000 in state 0 with the hold switches open. Flicker noise dominates below about 1 kHz. At 10 kHz the density is 0.65 uV/rtHz at tt and 27 C and 0.74 uV/rtHz at tt and 100 C; the op-amp pair gives about 0.20 and the tap resistors about 0.17 of the noise power, and the other devices the rest. Note that ngspice has no periodic noise analysis, so the noise of the clocked circuit during calibration is not covered. After done the strobe stays low and both switches stay open, so these curves apply.

![Mismatch histogram](mismatch.png)

VREF before and after calibration over the 200-sample mismatch record at tt (`make mismatch-long`) on the extracted core. Calibration narrows the sigma from 6.90 to 2.00 mV, and every sample stays within 0.588 to 0.612 V (591.62 to 602.88 mV). What remains is mostly what the swap does not flip, the A against B and OUT mirrors first, with the comparator's threshold on the two hold capacitors (1.09 mV sigma) and the trim step after it (see Drift and accuracy over mismatch).

## Model

ref_model (model/ref_model.va, compiled with OpenVAF by `make`) gives VREF against temperature, supply, swap state and trim code, so that long records can run without the transistors. It follows the core's equations. VREF is R3 times the branch current, which is VEB1/R2 plus VT ln 24 / R1 plus the curvature current (VEB1 - VEB3)/R4, times the output mirror's ratio. Each emitter voltage takes the PDK's EG (1.125 V) and XTI (5) of pnp_05v5_W3p40L3p40 and the drift of the res_high_po resistors that set its current, with VEB at 27 C and the current's temperature exponent fitted. The trim adds G times the input-referred step times (code - 15.5 + half-cell weight), and the op-amp's offset enters with it, both with the sign of the swap state. G falls slowly with temperature, and a large trim lifts VREF in both states by the square of its shift, so both are power laws of T in the model. The supply adds its line regulation, and VREF leaves through R3 with one pole. swap, code[4:0] and half are voltage inputs with tanh thresholds at half the supply, so that ref_cal in d_cosim can drive the model through a whole calibration. Temperature comes from $temperature.

| Port | Function |
|---|---|
| vdd, vss | supply, sets the input thresholds and the line regulation |
| vref | output through R3 |
| swap | swap state, high for state 1 |
| code4 to code0 | trim code |
| half | half-weight cell |

The model bench (benches/model.py, run by signoff at tt) fits the parameters from runs of the extracted core at the same corner: the code table at 27 C, temperature sweeps at codes 16 and 0 in both swap states with VEB1 and VEB3 read at va and vc, and a supply sweep at 27 C. It then runs the model in ngspice and compares it with the transistors at codes 0, 16 and 31 from -40 to 100 C, at the supplies of 1.62, 1.80 and 1.98 V other than the corner's own (1.62 and 1.98 V at tt), points that the fit does not use.

| Fitted figure (model parameter) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VEB1 at 27 C (veb1_nom) | 661.46 mV | 662.27 mV | 660.75 mV |
| VEB3 at 27 C (veb3_nom) | 668.44 mV | 669.25 mV | 667.73 mV |
| Q1 current exponent (m1) | 0.977 | 0.956 | 1.001 |
| Q3 current exponent (m3) | 0.216 | 0.194 | 0.239 |
| mirror ratio (mirror) | 1.0293 | 1.0295 | 1.0291 |
| mirror ratio's temperature coefficient (mirror_tc) | 127.0 ppm/C | 124.7 ppm/C | 129.8 ppm/C |
| G at 27 C (gain) | 12.36 | 12.38 | 12.34 |
| G's temperature exponent (gain_exp) | 0.0992 | 0.0753 | 0.1165 |
| lift of a large trim (bow) | 0.9695 /V | 0.9755 /V | 0.9657 /V |
| bow's temperature exponent (bow_exp) | 0.7654 | 0.7304 | 0.7908 |
| input-referred step (step_in) | 0.2243 mV | 0.2099 mV | 0.2383 mV |
| half-weight cell, in steps (half_steps) | 0.4841 | 0.4852 | 0.4827 |
| op-amp offset at the input (vos) | -54.7 uV | -51.3 uV | -58.1 uV |
| line regulation (line) | 0.81 mV/V | 0.86 mV/V | 0.77 mV/V |
| worst error | 0.49 mV | 0.49 mV | 0.56 mV |

The columns are from `signoff sim signoff/spancal_ref.toml model --corner CORNER` on the present design (the tt column is also what CI's run fits); the bench's log (command.log) prints every parameter as `model: fitted ...`. The fit also sets tnom to 27 and vdd_nom to the corner's supply (1.80, 1.62 and 1.98 V). Every other parameter keeps the file's default. The crossings sf_lowvdd_cold and fs_lowvdd_hot gave a worst error of 0.86 and 0.76 mV on the design before the core was resized (`signoff sim records/crossings.toml model --corner CORNER`), and were not run again.

`make model-calibration` runs ref_cal in d_cosim against the model fitted at tt, with the hold and track capacitors as switches and 2 pF capacitors and the comparator as a latch with its own threshold, through 1,000 whole calibrations. Each run draws, from a fixed seed, an op-amp offset (0.51 mV sigma, from the offset-share record), a comparator threshold at VREF (1.15 mV sigma, from the 30 samples of the mismatch bench in CI before the compensation change drew other dice; 1.19 mV over 139 samples of the present netlist) and a level that the swap does not flip (1.80 mV sigma at VREF, the share record's level shares of every group but the comparator and the hold pair). The level moves VREF in both states alike, so it leaves the decisions alone and adds to VREF after calibration. All 1,000 runs ended with done, 70.3 us after ready, and none ended at a range end. The kept codes run from 00111 to 10111 with a sigma of 2.29 steps. VREF after calibration has a sigma of 2.14 mV around 596.96 mV, from 590.73 to 603.22 mV, against 2.00 mV over the 200 transistor samples of `make mismatch-long` drawn before the compensation change, 2.12 mV over 139 samples drawn since and 1.88 mV over CI's 30; without the level that does not flip it would be 1.01 mV, which is what the swap, the comparator and the trim step leave (6.22 mV without calibration). Every run stays inside 0.588 to 0.612 V. Each spread has its own seeded stream, so the first N runs are the same whatever the number of runs asked for.

## Layout

![ref_core layout](layout.png)

ref_core, with the op-amp inside it, is drawn by layout/ref_core.tcl in Magic and takes 795.7 x 345.2 um (274,760 um2). The PNP array is 12 x 12 with Q1, Q2 and Q3 on one centroid, the 91 resistor units lie in one row with dummies at both ends, and the mirror row places the stacks of A, B and OUT on a common centroid. The other leaves and ref_cal are not drawn yet.
