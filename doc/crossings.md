# Corner crossings

These runs were made on the design before commit 0ec3d00 (Q1 and Q3 of one unit, single-device mirrors) and have not been repeated on the present design; its three corners are judged in CI, and over mismatch in doc/drift.md and doc/mismatch.md.

Each block's shortest testbench was run at seven crossings of the corners that the specification's ranges allow, besides the three corners that CI runs. These runs are outside CI. You can repeat them with `bash records/run_crossings.sh`, which runs `signoff sim records/crossings.toml BENCH --corner CROSSING` for every bench and crossing (records/crossings.toml is the project's configuration with seven more corners) and leaves its logs in build/crossings. The figures below come from that script with ref_core drawn and extracted (capacitance only), as spancal_ref simulates it now. The hold, trimdac and comparator benches hold no ref_core, so their figures are those of the schematics.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_lowvdd | ff | 1.62 V | 100 C | low |
| ss_lowpass | ss | 1.62 V | -40 C | low |
| ff_highpass | ff | 1.98 V | 100 C | high |
| sf_lowvdd_cold | sf | 1.62 V | -40 C | typical |
| sf_lowvdd_hot | sf | 1.62 V | 100 C | typical |
| fs_lowvdd_cold | fs | 1.62 V | -40 C | typical |
| fs_lowvdd_hot | fs | 1.62 V | 100 C | typical |

Every limit of the specification that these benches print holds at the seven crossings on the extracted core. The table gives the range over them, and the range that the same script gave on the schematics before the core was drawn. The tempco bench searches at 27 C with the crossing's process, supply and passives, so its two temperatures of one process give the same figures.

| Bench | Figure | Extracted core | Schematic | Limit |
|---|---|---|---|---|
| calibrate | VREF after calibration | 0.5975 to 0.5994 V, 0.6017 V at ff_highpass with 5 pF | 0.5974 to 0.5991 V | 0.588 to 0.612 V |
| calibrate | calibration done and VREF within 1 % | 96.3 to 103.8 us | 95.8 to 105.3 us | 120 us |
| calibrate | final code with 1, 2 and 5 pF on VREF | 01111 with half set, except 10000 at ff_highpass with 5 pF (0.6017 V) | 01111 with half set at every crossing and load | |
| calibrate | supply current after calibration | 27.6 to 36.8 uA | 27.6 to 36.8 uA | 40 uA, at typical only |
| tempco | TC, worst of the three searches | 11.0 to 15.3 ppm/C (fs) | 11.0 to 15.6 ppm/C (fs) | 35 ppm/C |
| psrr | PSRR at 10 kHz | 45.9 (fs_lowvdd_hot) to 61.1 dB | 47.3 to 61.0 dB | 45 dB |
| ripple | VREF peak-to-peak | 0.69 to 0.94 mV (ff_lowvdd) | 0.22 to 0.36 mV | 3 mV |
| noise | noise at 10 kHz, 27 C and 100 C | 0.65 to 0.85 uV/rtHz | 0.65 to 0.85 uV/rtHz | 1 uV/rtHz |
| stability | phase margin, both states, codes 0 and 31 | 49.4 (ss_lowpass) to 62.0 deg | 49.8 to 61.9 deg | 45 deg |
| stability | loop gain at 10 Hz | 25 to 88 | 25 to 88 | 10 |
| startup | 10 us ramp, reset code | 22.9 to 29.3 us | 22.2 to 28.2 us | 40 us |
| startup | 1 ms ramp, reset code | 571 to 903 us | 571 to 906 us | 1040 us |
| startup | start-up current after start | at most 0.003 nA | at most 0.003 nA | 50 nA |
| comparator | correct decisions | 12 of 12, decision in 2.6 to 6.1 ns | same | |
| hold | hold step, held and tracked | -18 to +11 uV, the two within 1.4 uV | same | |
| trimdac | full-scale change with s1 and s2 at 1.42 V | 0.53 to 0.88 % | same | |

## What extraction moved

Extraction adds the wiring's capacitance, about 4.9 pF in all, most of it between the supplies and on the op-amp's compensation nodes. The DC figures barely move: VREF after calibration by under 1 mV at the same code, TC by under 0.4 ppm/C, noise by under 0.2 %.

The supply figures move most. The metal4 straps over the MIM units add about 0.2 pF beside each of CX (vdd to ng) and CC (drive to cz), which keeps their ratio within 0.1 %, but the op-amp's nodes gain capacitance to vss as well (0.14 pF on ng), and the cancellation that CX makes at 10 kHz is sharp. PSRR at 10 kHz fell by up to 5.9 dB (ss_lowpass, 61.0 to 55.1 dB) and rose by up to 2.7 dB elsewhere, and its worst is now 45.9 dB at fs_lowvdd_hot. A sweep of the CX unit on the extracted core (23.4 to 24.0 um a side, run outside CI from copies of the project) shows fs_lowvdd_hot and ff_highpass moving in opposite directions: 23.7 um gives 45.9 and 48.0 dB there, 23.85 um gives 47.4 and 46.3 dB, 24.0 um gives 47.8 and 43.9 dB, and 23.55 um gives 44.1 and 47.8 dB. The present unit lies within about 0.6 dB of the best balance, so it was kept. The 20 MHz ripple on VREF rose from about 0.3 mV to 0.7 to 0.9 mV through the coupling of the supply tracks and of the gate line and OUT's gate to VREF (a few femtofarads each), still a third of its limit.

The code at ff_highpass with 5 pF moved from 01111 to 10000, with VREF 0.6017 V. Both codes lie within half a step of balance there.

The stretch goal of 15 ppm/C applies at typical only. At fs and 1.62 V the TC is 15.3 ppm/C, which signoff prints as a miss of the stretch row at that corner.

The trimdac bench also sets s1 and s2 to 0.9 V. At ss_lowpass and sf_lowvdd_cold the full-scale current then falls by 56 % and 74 %, but there the sources sit at 1.38 V and 1.42 V in operation, so that case does not arise. Where the sources sit lowest, at fs_lowvdd_hot (0.69 V), a copy of the bench with s1 and s2 at 0.65 V loses 0.8 %.

In the first circuit, tempco at ff_lowvdd gave 22.5 ppm/C. Most of that came from DC sweeps that jumped between nearby solutions, which the tighter tolerances, the nodeset on the comparator's latch and the node shunt of the DC decks removed (doc/failures.md). The present circuit gives 13.3 ppm/C there.

The mixed crossings first showed PSRR at 10 kHz of 44.0 dB at sf_lowvdd_cold and 44.2 dB at fs_lowvdd_hot, which led to the wider op-amp described in doc/failures.md.

The model bench ran at the two mixed crossings at 1.62 V with `signoff sim records/crossings.toml model --corner CORNER` on the extracted core, outside the seven-crossing record. ref_model, fitted at each crossing, stays within 0.86 mV of the transistors at sf_lowvdd_cold and 0.76 mV at fs_lowvdd_hot (code 31, 1.98 V, -40 C at both), against 1.5 mV at tt. It was not run at the other five crossings.
