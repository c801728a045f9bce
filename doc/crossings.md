# Corner crossings

Each block's shortest testbench is run at seven crossings of the corners that the specification's ranges allow, besides the three corners that CI runs. These runs are outside CI, except the loop at ss_lowpass, which signoff/spancal_ref_crossings.toml holds as a row in CI. `bash records/run_crossings.sh` runs `signoff sim records/crossings.toml BENCH --corner CROSSING` for every bench and crossing (records/crossings.toml is the project's configuration with seven more corners; BENCHES and CORNERS choose fewer) and leaves its logs in build/crossings.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_lowvdd | ff | 1.62 V | 100 C | low |
| ss_lowpass | ss | 1.62 V | -40 C | low |
| ff_highpass | ff | 1.98 V | 100 C | high |
| sf_lowvdd_cold | sf | 1.62 V | -40 C | typical |
| sf_lowvdd_hot | sf | 1.62 V | 100 C | typical |
| fs_lowvdd_cold | fs | 1.62 V | -40 C | typical |
| fs_lowvdd_hot | fs | 1.62 V | 100 C | typical |

## The present design

The figures below come from `bash records/run_crossings.sh` on the present design (the compensation of doc/failures.md, "Phase margin at slow, cold transistors with low passives"), with ref_core drawn and extracted (capacitance only) and the other leaves as schematics. The psrr bench was run with the same command, one crossing at a time. The hold, trimdac and comparator benches hold no ref_core, so their figures are those of the schematics. The tempco bench searches at 27 C with the crossing's process, supply and passives, so the two temperatures of one process give the same figures.

| Bench | Figure | Seven crossings | Limit |
|---|---|---|---|
| stability | phase margin, both states, codes 0 and 31 | 49.6 (ss_lowpass) to 62.9 deg | at least 45 deg |
| stability | unity gain | 71 (ff_highpass) to 205 kHz (ss_lowpass) | |
| stability | loop gain at 10 Hz | 28.6 (fs_lowvdd_hot) to 96.5 | at least 10 |
| psrr | PSRR at 10 kHz | 46.7 (sf_lowvdd_cold) to 56.3 dB | at least 45 dB |
| calibrate | VREF after calibration, 1, 2 and 5 pF | 0.5941 (sf_lowvdd_cold) to 0.5962 V | 0.588 to 0.612 V |
| calibrate | final code | 01111 with half set at every crossing and load | |
| calibrate | calibration done and VREF within 1 % | 90.8 to 102.3 us (sf_lowvdd_cold) | at most 120 us |
| calibrate | supply current after calibration | 26.4 to 34.6 uA | at most 40 uA, at typical only |
| calibrate | VREF's motion before an opening (pending row) | 0.08 to 4.19 mV (ff_highpass, 5 pF) | at most 0.3 mV |
| tempco | TC, worst of the three searches | 10.2 to 15.1 ppm/C (ss_lowpass) at five crossings; no value at sf_lowvdd_cold and sf_lowvdd_hot | at most 35 ppm/C |
| ripple | VREF peak-to-peak | 2.45 to 2.97 mV (ss_lowpass) at five crossings; no value at ff_highpass and fs_lowvdd_hot | at most 3 mV |
| ripple | shift of VREF's mean (pending row) | 1.66 to 2.91 mV (ss_lowpass) at the same five | at most 0.5 mV |
| noise | noise at 10 kHz, 27 C and 100 C | 0.61 to 0.79 uV/rtHz (ff_highpass, 100 C) | at most 1 uV/rtHz |
| startup | 10 us ramp, reset code | 23.2 to 32.5 us (sf_lowvdd_cold) | at most 40 us |
| startup | 1 ms ramp, reset code | 562 to 931 us (fs_lowvdd_cold) | at most 1040 us |
| startup | start-up current after start | at most 0.0022 nA | at most 50 nA |
| startup | edges of ready, both ramps and the adverse cases | one | one |
| startup | VREF at the first rise of ready over its final value, 10 us ramp | 0.980 to 1.013 | 0.95 to 1.05 |
| startup | the same, 1 ms ramp | 0.977 to 1.002, but 0.656 at fs_lowvdd_cold and 0.501 at fs_lowvdd_hot | 0.95 to 1.05 |
| comparator | correct decisions | 12 of 12, decision in 5.6 to 21.6 ns (sf_lowvdd_cold) | |
| hold | hold step, held and tracked | -18 to +11 uV | |
| trimdac | full-scale change with s1 and s2 at 1.42 V | 0.53 to 0.88 % | |

Three results of this record miss or give no value, and stand in signoff/pending under the record's name (crossings), and one holds by little:

- ready_vref_slow at fs_lowvdd_cold: after the start-up lets go on the 1 ms ramp, VREF rings between about 0.45 and 1.0 V for about 100 us before it settles, so the figure depends on where in the ringing ready rises (0.656 here; 1.040 on the design before the compensation change, which rings as well). At fs_lowvdd_hot ready rises while VREF still follows the supply ramp, at half its final value, on both designs.
- tempco at sf_lowvdd_cold and sf_lowvdd_hot: the sweep with the shifted input device starts at -40 C, where the operating point fell back to a transient solution, which the bench rejects. The design before the compensation change converged at sf_lowvdd_cold (20.4 ppm/C there).
- ripple at ff_highpass and fs_lowvdd_hot: the mean shift moved by 0.06 and 0.07 mV between the bench's two windows, more than the 0.05 mV that it accepts, so the post-processing stops and neither figure is read. The loop's unity gain is lowest at these two crossings (71 and 76 kHz).
- the ripple at ss_lowpass is 2.97 mV, inside the 3 mV limit by 0.03 mV; the design before the compensation change gave 2.98 mV there.

The motion and the shift of VREF's mean under the ripple miss at the crossings as they do at the three corners, and stand in signoff/pending as rows of spancal_ref. The stretch goal of 15 ppm/C applies at typical only; at ss_lowpass the TC is 15.1 ppm/C, which signoff prints as a miss of the stretch row at that crossing.

The model bench was not run at the crossings on the present design. On the design before the core was resized, ref_model, fitted at each crossing, stayed within 0.86 mV of the transistors at sf_lowvdd_cold and 0.76 mV at fs_lowvdd_hot (`signoff sim records/crossings.toml model --corner CORNER`).
