# spancal reference

spancal reference is a 0.6 V curvature-compensated bandgap reference for the reference input of a pipeline ADC on SKY130. A PMOS mirror forces one current into two bipolar branches, and a two-stage op-amp holds their tapped nodes equal. A third PNP (Q3) at the temperature-flat branch current, with R4 from both core nodes into it, cancels the VT ln T bow. A copy of the branch current through R3 gives VREF. At every power-up a SystemVerilog SAR removes the op-amp's offset. It swaps the input pair and its mirror load together, samples VREF on a MIM capacitor in one state, tracks it on a matched MIM capacitor in the other, has a StrongARM comparator weigh the two capacitors, and sets a 5-bit current trim in the op-amp's source resistors. The comparator never touches VREF, so the code does not depend on the load that the ADC puts there.

```
 vdd (10 ohm, shared with logic)
  |
  +-- ref_startup --------> gate line, ready
  +-- ref_trimdac <-------- code[4:0], half         trim current into s1, s2
  +-- ref_core: master, mirrors A B C, OUT with RC-fed gate, Q1 x 4, Q2 x 96, Q3 x 4, R1, R2a/R2b, R4, R3
  |      taps --> ref_opamp (swap, s1, s2) --> second stage into the master (gate line)
  |      vref ---------------------------------------------------------------> VREF (1 to 5 pF)
  |        +--> ref_hold: sample --> held ----+
  |        |              track  --> tracked -+--> ref_comparator (strobe) --> cmp
  |
  clk, rst_n, ready, cmp --> ref_cal (SAR) --> swap, sample, track, strobe, code[4:0], half, done
```

![Power-up at tt](doc/calibrate_tt.png)

The plot shows one power-up at tt from the calibrate testbench: VREF rises at the reset code, the first trial starts at about 36 us, and done rises at 97.75 us with code 01111 and the half-weight cell on. It is written by `make sim` (tools/plot_calibrate.py).

## Results

Every figure below comes from `signoff run signoff/spancal_ref.toml`, the run that CI makes, at tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high passives) and ff_hot (ff, 1.98 V, 100 C, low passives), unless the row names another run. In that run ref_core, with the op-amp inside, is the drawn core extracted with its wiring capacitance (build/layout/ref_core.gds), and the other four leaves are schematics, with the logic in d_cosim where the row says so. Only the model row involves ref_model, which it compares with the transistors. The datasheet (doc/datasheet.md) gives the same figures as a user guide, with the pins, the operating conditions, the calibration timing and the curves.

| Row | Limit | Result | Worst at | Bench | Source |
|---|---|---|---|---|---|
| VREF after calibration, typical | 0.594 to 0.606 V | 0.5965 V | tt | calibrate | extracted core with logic |
| VREF after calibration, 1 pF and 5 pF on VREF | 0.594 to 0.606 V | 0.5965 V, code 01111 at both | tt | calibrate | extracted core with logic |
| VREF after calibration, every corner | 0.588 to 0.612 V | 0.5955 to 0.5965 V | ff_hot | calibrate | extracted core with logic |
| Calibration done and VREF within 1 % | at most 120 us | 89.8 to 105.3 us | ss_cold | calibrate | extracted core with logic |
| Supply current after calibration | at most 40 uA | 29.7 uA | tt | calibrate | extracted core with logic |
| VREF change from 15-20 us to 25-30 us after done | at most 0.1 mV | under 0.0002 mV | tt | calibrate | extracted core with logic |
| VREF's motion in the 0.5 us before a hold switch opens | at most 0.3 mV | 0.60 to 1.40 mV; 0.87 mV with 1 pF and 1.85 mV with 5 pF at tt (unmet, pending) | ff_hot | calibrate | extracted core with logic |
| TC, box, -40 to 100 C | at most 35 ppm/C | 12.2 to 13.3 ppm/C | ss_cold | tempco | extracted core |
| TC stretch goal | at most 15 ppm/C | 12.5 ppm/C | tt | tempco | extracted core |
| TC over mismatch, samples 1 to 10, each at its own search | at most 35 ppm/C | 7.2 to 25.4 ppm/C; sigma 5.07 against the stretch goal of 5 (missed, printed) | sample 6 | drift | extracted core |
| VREF sigma after calibration (30 samples) | at most 4 mV | 1.88 mV | tt | mismatch | extracted core |
| VREF sigma before calibration (30 samples) | printed | 9.04 mV | tt | mismatch | extracted core |
| PSRR at 10 kHz | at least 45 dB | 52.8 to 55.3 dB | tt | psrr | extracted core |
| Ripple, 100 mV 20 MHz square on vdd, 2 pF on vref; with 1 pF it fails the 3 mV limit (4.58 to 5.28 mV, `signoff sim signoff/spancal_ref.toml ripple --at cload=1p`) | at most 3 mV p-p | 2.34 to 2.69 mV | ff_hot | ripple | extracted core |
| Shift of VREF's mean under that square | at most 0.5 mV | 1.66 to 2.44 mV (unmet, pending) | ss_cold | ripple | extracted core |
| Noise at 10 kHz, 27 and 100 C | at most 1 uV/rtHz | 0.65 and 0.74 uV/rtHz | tt, 100 C | noise | extracted core |
| Phase margin, state 0, codes 0 and 31 | at least 45 deg | 56.2 to 58.2 deg | ss_cold | stability | extracted core |
| Phase margin, state 1, codes 0 and 31 | at least 45 deg | 56.1 to 58.2 deg | ss_cold | stability | extracted core |
| Phase margin at ss, 1.62 V, -40 C with low passives, both states, codes 0 and 31 (`signoff run signoff/spancal_ref_crossings.toml`) | at least 45 deg | 49.6 deg | state 1 | stability | extracted core |
| Loop gain at 10 Hz, both states | at least 10 | 61 to 95 | ff_hot | stability | extracted core |
| Start-up from a 10 us ramp | at most 40 us | 21.7 to 33.3 us | ss_cold | startup | extracted core |
| Start-up from a 1 ms ramp | at most 1040 us | 588 to 909 us | ss_cold | startup | extracted core |
| Start-up current after start | at most 50 nA | 0.002 nA | ff_hot | startup | extracted core |
| Edges of ready, 10 us and 1 ms ramps and the worst adverse case | one | one | | startup | extracted core |
| VREF at the first rise of ready, over its final value | 0.95 to 1.05 | 0.980 to 1.022 | ff_hot | startup | extracted core |
| Model against transistors, -40 to 100 C, codes 0, 16 and 31, 1.62 and 1.98 V | at most 1.5 mV | 0.49 mV | code 31, 1.62 V, 100 C | model | model against extracted core |
| Logic bench failures | 0 | 0 | | logic | RTL |
| Unknown outputs after reset | 0 | 0 | | logic | RTL |
| Setup slack, slow and fast, 5 % derate | at least 0 ns | 19.3 ns | | flow | routed layout |
| Hold slack, slow and fast, 5 % derate | at least 0 ns | 0.112 ns | | flow | routed layout |
| Violations after detailed routing | 0 | 0 | | flow | routed layout |
| TC of ref_core alone, trim sources open (`signoff run signoff/ref_core.toml`) | at most 35 ppm/C | 10.3 to 17.4 ppm/C | ff_hot | core_tc | extracted core |
| DRC (Magic and KLayout) and LVS of ref_core (`signoff run signoff/ref_core.toml`) | clean | clean | | drc, lvs | drawn core |

The TC figure is the worst of three searches at each corner, each made at 27 C with the corner's process, supply and passives: matched devices, and one op-amp input device's threshold shifted by +2.2 mV and by -2.2 mV (in the extracted core, every finger of that device). Under mismatch the figure is each die's own search (the row on samples 1 to 10, and the 30-sample record in doc/drift.md). The tempco runs print the gain from op-amp offset to VREF (G = 12.3, from the trim step) and the trim step at VREF (2.60 to 2.94 mV). The loop gain row is the project's own and catches a swap switch on the wrong phase, which a planted fault in tests/faults does. Three more planted faults are run by signoff in copies of the project: one Q2 of the drawn core left unwired, which LVS catches; one unit of the trim DAC's MSB cell wired to bit 3, which bends the trim so that the model misses the transistors; and the kept bit of ref_cal taken from the inverted comparator, which the logic testbench catches.

The mismatch rows run fixed seeds, and each device takes its draws in the order of the extracted netlist. The compensation change added two resistor units to the drawn op-amp, so samples 1 to 30 are other dice than before it. RZ, RX, CC and CX carry no current at DC, so the DC circuit is the same: 139 samples of the mismatch bench on the present netlist (`make mismatch-long`, stopped at sample 148) give 2.12 mV after calibration and 7.55 mV before, against 2.00 and 6.90 mV over 200 samples drawn before the change, and 24 samples of `make drift-record` give a TC mean of 13.12 ppm/C and a sigma of 4.20 ppm/C, against 12.96 and 3.55 over 30 samples before (doc/mismatch.md, doc/drift.md). The sigma over CI's samples 1 to 10, 5.07 ppm/C, misses the stretch goal of 5 ppm/C, which is printed and gates nothing.

Two rows of the project's own are unmet after three recorded attempts each, and stand in signoff/pending with their best figures, so that spancal_ref ends in SIGNOFF OPEN (ref_core and spancal_ref_crossings in SIGNOFF PASS): VREF's motion before an opening (at every corner and with 1 and 5 pF), and the shift of VREF's mean under the supply square (doc/failures.md). The rows of the specification are all met.

The records outside CI are in doc/drift.md (drift over 30 mismatch samples and the share record), doc/mismatch.md (200 mismatch samples) and doc/crossings.md (seven corner crossings on the present design, with three results that miss or give no value, listed in signoff/pending). The calibration record on the model is in the datasheet.

## Drawn core

![ref_core layout](doc/layout.png)

ref_core, with ref_opamp inside it, is drawn by layout/ref_core.tcl, which `make` runs in Magic to write build/layout/ref_core.gds. The script places the kit's own devices with magic::gencell and wires them. The core is 795.7 x 345.2 um (274,760 um2, from `signoff run signoff/ref_core.toml`). The plot is written by tools/plot_layout.py from that GDS.

| Group | Arrangement |
|---|---|
| four Q1, 96 Q2, four Q3 | 12 x 12 array of pnp_05v5_W3p40L3p40: Q1 the centre 2 x 2 of the inner 10 x 10, the 96 Q2 the rest of it, a ring of dummies with Q3 at the middle of each side, so that the three share a centroid, and a p-tap guard ring |
| R1, R2 of both sides, R4A, R4B, R3 | one row of 91 equal bars (W 5.73 um, L 145 um) with two dummies at each end, in the order R3, R4A, R2, R4B, R1 |
| master, A, B, C and OUT | one row D MM A B O O A B B O A C C D, each of A, B, OUT and C a stack of two halves of L = 14 um with its middle node on a track of its own between vdd shields, so that A, B and OUT share a centroid; the OUT gate capacitor and its resistor above |
| op-amp pair and load | MP1 and MP2 as A B B A halves with dummies on the tail, MN1 and MN2 likewise with dummies on vss, and a p-tap guard ring round the op-amp |
| CC and CX | four units each in one row, same orientation, CX reached from vdd through RX |

The blocks meet through a channel of metal5 tracks, one for each net, reached by metal4 risers. The ports of ref_core are labelled on metal5 at the left edge. signoff/ref_core.toml judges the drawn core alone: DRC in Magic and KLayout, LVS, extraction of capacitance, and the TC of the core by itself. spancal_ref simulates the extracted core in place of the schematic, so every row of the project's configuration is judged with it.

## Getting started

The project needs these tools on PATH, as on the SKY130 design machines: `signoff`, ngspice 45, OpenVAF, xschem, Magic 8.3, Icarus Verilog 13, Verilator, and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`. The PDK must be at `$PDK_ROOT` (sky130A). The Python packages are installed by the commands below from requirements.txt (numpy and matplotlib). scipy is not installed, because the measurements and the model fit need only numpy's least squares.

To build everything and run the main job, one typical power-up with calibration, use:

```
make sim
```

It prints VREF, the final code, the settle time and the supply current, and writes build/calibrate_tt.png.

To run the tests, use:

```
make test
```

It builds the netlists, the drawn core, the compiled model and the Icarus image, runs the measurement code's unit tests, prints signoff/pending, and runs `signoff run` whole on each configuration in signoff/: ref_core (the drawn core alone), spancal_ref_crossings (the loop at ss, 1.62 V, -40 C with low passives) and last spancal_ref, whose verdict ends the output. CI runs the same command through .ci/run, which first installs the packages that it uses. On a fresh clone on a machine of 8 cores, .ci/run took 1566 s, of which the spec check of spancal_ref took 1247 s and its planted faults 215 s.

Eight records run outside CI, because they take longer than CI can afford.

| Command | Record |
|---|---|
| `bash records/run_crossings.sh` | every bench at seven more corner crossings (doc/crossings.md) |
| `make mismatch-long` | the mismatch bench on 200 samples at tt, with a summary (doc/mismatch.md) |
| `make drift-record` | the box TC of 30 mismatch samples at tt, each at its own search, in both swap states (doc/drift.md) |
| `make shares` | each device group's share of the TC spread and of the calibrated VREF's spread, from one-sigma shifts (doc/drift.md) |
| `make transient-calibration` | whole power-up calibrations of 5 mismatch samples in d_cosim against their DC search (doc/mismatch.md) |
| `signoff sim records/offset.toml offset --corner tt --schematic` | each op-amp device's share of the offset that the trim must cover |
| `make model-calibration` | ref_cal in d_cosim against ref_model through 1,000 calibrations with seeded offsets (doc/datasheet.md) |
| `bash records/run_curvature.sh` | VREF against temperature at the three corners, with and without R4 (doc/datasheet.md) |

`make plots` remakes the datasheet's curves into build/plots from these records and from runs of the benches.

`signoff` is the project's sign-off tool and a tool that the project needs. Only SIGNOFF PASS on the last line of `signoff run` means signed off. SIGNOFF OPEN means that everything still failing is listed in signoff/pending.

## Blocks

| Cell | View | Ports | Function |
|---|---|---|---|
| ref_core | xschem, Magic layout | vdd vss gate drive s1 s2 swap vref | master, mirrors A, B, C and OUT (each a stack of two halves), four Q1, 96 Q2, four Q3, R1, R2a and R2b, R4, R3, OUT's gate RC, and the ref_opamp instance |
| ref_opamp | xschem, Magic layout inside ref_core | vdd vss inp inn out bias swap s1 s2 | LVT PMOS pair with source resistors, degenerated NMOS mirror load, swap switches, NMOS second stage into the master, Miller CC with nulling resistor, cancel capacitor CX |
| ref_trimdac | xschem | vdd vss gate code4 code3 code2 code1 code0 half s1 s2 | binary sink cells of 1 to 16 units and a half unit, steered by PMOS switches to s1 (bit set) or s2 |
| ref_startup | xschem | vdd vss gate ready | pulls the gate line down until a copy of the core current trips a detector with hysteresis, then lets go; a headroom replica of the op-amp input and a timer hold ready low until the core current is near its final value |
| ref_hold | xschem | vdd vss vref sample track held tracked | two equal tracks from VREF, each a transmission gate with half-size dummies into a 2 pF MIM capacitor, drawn as a matched pair |
| ref_comparator | xschem | vdd vss inp inn strobe cmp | PMOS-input StrongARM with an SR latch, cmp high when inp is above inn |
| ref_analog | SPICE | vdd vss vref swap sample track strobe code4 code3 code2 code1 code0 half cmp ready | the leaves and their wiring |
| ref_cal | SystemVerilog | clk rst_n ready cmp swap sample track strobe code[4:0] half done | power-up SAR, with the wrapper ref_cal_cosim for d_cosim |
| ref_model | Verilog-A | vdd vss vref swap code4 code3 code2 code1 code0 half | VREF against temperature, supply, swap state and trim code, fitted to the transistors at each corner |

Two ports go beyond a plain netlist of the reference. The op-amp's output leaves ref_core as drive and meets the gate line in ref_analog, so that the stability testbench can break the loop there. The op-amp's tail bias takes its gate from the gate line through bias, so that a broken loop still biases the tail as the closed one does.

The IP's pins are vdd, vss, vref, clk (2 MHz), rst_n (the chip's power-on reset, released with vdd above 1.55 V), done and code[4:0].

## Calibration

ref_cal holds the reset code 11111 with both hold switches closed until rst_n and ready are both high, and then waits 16 clocks. It decides five bits, MSB first, in the steps below. The first trial follows the largest code step of the search, from 11111 to 10000, so it tracks for 18 clocks instead of 10. The counts are parameters of ref_cal.

| Step | swap | sample | track | strobe | Clocks at 2 MHz |
|---|---|---|---|---|---|
| set the trial bit, both capacitors track VREF in state 0 | 0 | 1 | 1 | 0 | 10 |
| open the sample switch | 0 | 0 | 1 | 0 | 1 |
| settle in state 1, the second capacitor tracks | 1 | 0 | 1 | 0 | 10 |
| open the track switch | 1 | 0 | 0 | 0 | 1 |
| strobe, keep the bit if tracked is above held | 1 | 0 | 0 | 1 | 1 |

At done ref_cal sets the half-weight cell, returns to state 0 with both switches open, and stops the comparator's clock. If ready drops before done, it returns to reset and starts again, with both switches tracking. After done it keeps the code. The track capacitor follows VREF from reset on, so the swap never dumps an uncharged capacitor onto VREF.

The trim range is +/-15.5 steps of 0.237 mV at the op-amp input (3.04 mV at VREF). The offset-share record (`signoff sim records/offset.toml offset --corner tt --schematic`) puts the op-amp's flipping offset at 0.51 mV sigma at tt, 2.16 steps, so the range covers 7.2 sigma. The NMOS load mirror gives 0.22 mV of that and the input pair 0.46 mV.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols, with the reason for each size beside the device |
| model | ref_model in Verilog-A |
| spice | ref_analog |
| rtl | ref_cal, its d_cosim wrapper, its self-checking testbench and the bench script |
| flow | the OpenROAD flow script and constraints for ref_cal |
| benches | ngspice testbenches and the scripts that post-process them |
| spancal | measurement code (box TC, settle time, peak-to-peak, loop gain and phase margin, SAR search) and the model fit |
| layout | the Magic script that draws ref_core |
| tests | unit tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the sign-off configurations, the views and loop bench that spancal_ref and spancal_ref_crossings share, the locked limits and the pending list |
| records | runs outside CI: the corner crossings, the op-amp's offset shares and the calibration on the model |
| doc | the datasheet, the design review table, the design failures, the corner crossings, the long mismatch record and the plots |

The schematics in xschem are the sources of the leaves. `make` netlists them into build/xschem, draws the core into build/layout and compiles the model into build/model. doc/calibrate_tt.png is generated by tools/plot_calibrate.py from the calibrate run at tt, and doc/layout.png by tools/plot_layout.py from build/layout/ref_core.gds (it needs KLayout's Python module).
