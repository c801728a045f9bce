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
| Load on vref | 1 to 5 pF to vss, no DC load |

VREF is the current of the output mirror through R3, so its source resistance at DC is R3, about 122 kOhm. A resistive load of 12 MOhm already lowers VREF by 1 %. You must buffer VREF for any load that draws current, and keep leakage paths on the vref net small.

The counts of ref_cal are set for a 2 MHz clock, so that VREF settles for five microseconds before each sample. A slower clock only lengthens the sequence. A faster clock shortens the settling and is not covered by the figures below.

## Calibration sequence

After rst_n and ready (from the start-up circuit) are both high, ref_cal waits 40 clocks at the reset code 11111, which starts the core at the end of the trim range that raises its current. It then decides five bits, MSB first. For each trial bit both hold capacitors track VREF in state 0 (10 clocks, 18 for the MSB), the sample switch opens, the op-amp is swapped to state 1 and settles (10 clocks) while the track capacitor follows, the track switch opens, and the comparator is strobed. The bit is kept when VREF in state 1 is above VREF in state 0. At the end ref_cal switches on the half-weight cell, returns to state 0 with both switches open and raises done.

| Phase | Clocks | Time at 2 MHz |
|---|---|---|
| ready synchronised | 2 | 1 us |
| wait at 11111 | 40 | 20 us |
| MSB trial | 31 | 15.5 us |
| each of the other four trials | 23 | 11.5 us |
| total from ready to done | 165 | 82.5 us |

From a 10 us supply ramp, the core has started (VREF within 1 % at the reset code) 21 to 31 us after the ramp starts, and calibration is done with VREF within 1 % of its final value 95 to 106 us after the ramp starts (calibrate, all corners). If ready drops before done (a supply dip), ref_cal returns to the reset code and starts again.

![Power-up at tt](calibrate_tt.png)

The trim range is 15.5 steps either side of the middle, 0.236 mV a step at the op-amp input and about 3.05 mV at VREF at tt. The op-amp's offset has a sigma of 0.51 mV (2.16 steps, offset-share record on the schematics), and the codes that calibration keeps over the 200-sample mismatch record spread by 2.29 steps, so the range covers about 7 sigma.

## Characteristics

The sources are: "extracted" for the whole circuit with ref_core (the core and op-amp) drawn and extracted with its wiring capacitance and the other leaves as schematics, "drawn" for the layout of ref_core alone, "model" for ref_model, "RTL" for ref_cal in Icarus, and "routed" for ref_cal after the OpenROAD flow. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high passives) and ff_hot (ff, 1.98 V, 100 C, low passives). Unless the row names another run, every figure comes from `signoff run signoff/spancal_ref.toml`, the run that CI makes.

| Parameter | Conditions | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| VREF after calibration | tt, 2 pF | 0.594 to 0.606 V | 0.5993 V | tt | extracted |
| VREF after calibration | tt, 1 pF and 5 pF | 0.594 to 0.606 V | 0.5993 V, code 01111 | tt | extracted |
| VREF after calibration | every corner | 0.588 to 0.612 V | 0.5982 to 0.6011 V | ff_hot | extracted |
| Calibration done, VREF within 1 % | from a 10 us ramp | at most 120 us | 95.3 to 105.8 us | ss_cold | extracted |
| Supply current after calibration | tt | at most 40 uA | 31.3 uA | tt | extracted |
| Temperature coefficient, box | -40 to 100 C, code held from 27 C | at most 35 ppm/C | 10.4 to 12.5 ppm/C | tt | extracted |
| Temperature coefficient, stretch goal | tt | at most 15 ppm/C | 12.5 ppm/C | tt | extracted |
| VREF sigma after calibration | tt, 30 samples | at most 4 mV | 2.23 mV | tt | extracted |
| VREF sigma before calibration | tt, 30 samples | printed | 6.18 mV | tt | extracted |
| VREF sigma after and before calibration (`make mismatch-long`) | tt, 200 samples | at most 4 mV | 2.89 and 7.08 mV, 592.25 to 609.67 mV | tt | extracted |
| PSRR | 10 kHz | at least 45 dB | 50.1 to 56.3 dB | ss_cold | extracted |
| Ripple on VREF | 100 mV, 20 MHz square, 1 ns edges on vdd | at most 3 mV p-p | 0.71 to 0.88 mV | ff_hot | extracted |
| Output noise | 10 kHz, 27 and 100 C | at most 1 uV/rtHz | 0.70 and 0.79 uV/rtHz | tt, 100 C | extracted |
| Phase margin | both swap states, codes 0 and 31 | at least 45 deg | 52.4 to 56.9 deg | ss_cold | extracted |
| Loop gain at 10 Hz | both swap states, codes 0 and 31 | at least 10 | 56 to 87 | ff_hot | extracted |
| Start-up | 10 us ramp | at most 40 us | 21.4 to 30.8 us | ss_cold | extracted |
| Start-up | 1 ms ramp | at most 1040 us | 598 to 878 us | ss_cold | extracted |
| Start-up current after start | | at most 50 nA | 0.002 nA | ff_hot | extracted |
| Gain from op-amp offset to VREF (G) | every corner | printed | 12.9 | | extracted |
| Trim step at VREF | every corner | printed | 2.88 to 3.22 mV | | extracted |
| Model against transistors | tt, -40 to 100 C, codes 0, 16, 31, 1.62 and 1.98 V | at most 1.5 mV | 0.66 mV | code 31, 1.98 V, -40 C | model and extracted |
| Logic testbench failures | | 0 | 0 | | RTL |
| Unknown outputs after reset | | 0 | 0 | | RTL |
| Setup and hold slack, slow and fast, 5 % derate | | at least 0 ns | 19.2 and 0.099 ns | | routed |
| TC of ref_core alone (`signoff run signoff/ref_core.toml`) | trim sources open | at most 35 ppm/C | 7.8 to 12.9 ppm/C | ff_hot | extracted |
| DRC and LVS of ref_core (`signoff run signoff/ref_core.toml`) | | clean | clean | | drawn |
| Area of ref_core (`signoff run signoff/ref_core.toml`) | | reported | 632.7 x 345.2 um, 218,476 um2 | | drawn |

Seven more crossings of process, supply, temperature and passives (`bash records/run_crossings.sh`, on the extracted core) hold every limit. Their worst cases are a PSRR of 45.9 dB at 10 kHz (fs, 1.62 V, 100 C), a phase margin of 49.4 degrees (ss, 1.62 V, -40 C, low passives), a TC of 15.3 ppm/C (fs, 1.62 V) and a ripple of 0.94 mV (ff, 1.62 V, 100 C). They are listed in crossings.md, and the 200-sample mismatch record is in mismatch.md. The calibration record on the model is described under Model below.

## Curves

Each curve is written by a committed script from a recorded run (`make plots`, which writes them into build/plots). The title of each plot names its run and its source.

![VREF against temperature](tempco_curvature.png)

VREF against temperature at the three corners, with the code that calibration finds at 27 C held over the sweep, on the extracted core (records/run_curvature.sh). The upper panel is the design. The lower panel has R4A and R4B opened in a copy of the same decks and the code searched again. Without the curvature branch the core loses its balance as well as its bow, and the TC rises to about 200 ppm/C, so R1 and R4 are set together.

![PSRR against frequency](psrr.png)

Supply rejection from vdd to VREF with 2 pF on VREF (psrr bench). The rejection is above 59 dB up to 1 kHz and 50 dB or more at 10 kHz. It falls to between 3 and 15 dB near 250 kHz and recovers above that, so supply noise in that band must be kept small by the supply itself.

![Noise against frequency](noise.png)

Output noise density on VREF (noise bench), at code 10000 in state 0 with the hold switches open. Flicker noise dominates below about 1 kHz. At 10 kHz the op-amp pair gives about 0.19 and the tap resistors about 0.24 of the noise power, and the other devices the rest. Note that ngspice has no periodic noise analysis, so the noise of the clocked circuit during calibration is not covered. After done the strobe stays low and both switches stay open, so these curves apply.

![Mismatch histogram](mismatch.png)

VREF before and after calibration over the 200-sample mismatch record at tt (`make mismatch-long`) on the extracted core. Calibration narrows the sigma from 7.08 to 2.89 mV, and every sample stays within 0.588 to 0.612 V. What remains is mostly the comparator's threshold on the two hold capacitors (3.29 mV sigma), of which about half reaches VREF.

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

| Fitted figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VEB1 at 27 C | 697.76 mV | 698.56 mV | 697.07 mV |
| VEB3 at 27 C | 705.69 mV | 706.49 mV | 705.01 mV |
| Q1 current exponent | 0.994 | 0.972 | 1.019 |
| Q3 current exponent | 0.208 | 0.186 | 0.233 |
| mirror ratio | 1.0055 | 1.0056 | 1.0054 |
| G at 27 C | 12.93 | 12.95 | 12.92 |
| input-referred step | 0.2361 mV | 0.2220 mV | 0.2496 mV |
| line regulation | 0.65 mV/V | 0.72 mV/V | 0.57 mV/V |
| worst error | 0.66 mV | 0.78 mV | 0.75 mV |

The tt column is from `signoff run`, the other two from `signoff sim signoff/spancal_ref.toml model --corner CORNER`. At the crossings sf_lowvdd_cold (sf, 1.62 V, -40 C) and fs_lowvdd_hot (fs, 1.62 V, 100 C) the worst error is 0.86 and 0.76 mV (`signoff sim records/crossings.toml model --corner CORNER`), each at code 31, 1.98 V, -40 C.

`make model-calibration` runs ref_cal in d_cosim against the model fitted at tt, with the hold and track capacitors as switches and 2 pF capacitors and the comparator as a latch with its own threshold, through 1,000 whole calibrations. Each run draws an op-amp offset (0.51 mV sigma, from the offset-share record) and a comparator threshold at VREF (3.53 mV sigma, from the mismatch bench on the extracted core) from a fixed seed. All 1,000 runs ended with done, 82.3 us after ready, and none ended at a range end. The kept codes run from 00111 to 10110 with a sigma of 2.26 steps. VREF after calibration has a mean of 599.62 mV and a sigma of 2.12 mV (6.50 mV without calibration), from 591.46 to 605.57 mV. The offsets and thresholds are drawn from two separate seeded streams, so the first N runs are the same whatever the number of runs asked for.

## Layout

![ref_core layout](layout.png)

ref_core, with the op-amp inside it, is drawn by layout/ref_core.tcl in Magic and takes 632.7 x 345.2 um (218,476 um2). The PNP array is a 7 x 7 common centroid, the 90 resistor units lie in one row with dummies at both ends, and the mirror row places A, B and OUT on a common centroid. The other leaves and ref_cal are not drawn yet.
