# Drift over mismatch

A die is one mismatch sample. These records judge the box TC over -40 to 100 C on fixed-seed mismatch samples at tt, each die held at the code that its own DC search finds at 27 C, untrimmed in temperature. They run outside CI; the project row tc_mismatch runs the first ten samples of the same draw in CI.

## Sampled drift record

`make drift-record JOBS=4` runs

```
signoff sim records/drift.toml drift_states --corner tt --samples 30 -j 4 --out build/drift_record
python3 tools/drift_summary.py build/drift_record/spec/drift_states --samples 30 --states
```

on ref_core drawn and extracted (the other leaves as schematics), seeds 1 to 30. For each sample the bench searches the code at 27 C in both swap states as calibration does, sweeps VREF from -40 to 100 C at that code in state 0 (the figure) and in state 1, and prints the box TC, the end-to-end tilt, the TC of the mean of both states (which no swap changes) and the drift of the difference between the states (which the swap flips). On the netlist before the compensation change (the same DC circuit; its draws are listed under In CI below) the record gave:

| Sample | Code | VREF at 27 C | TC | Tilt | TC of the mean of both states | Drift of the state difference |
|---|---|---|---|---|---|---|
| 1 | 10000 | 598.06 mV | 18.57 ppm/C | +15.36 ppm/C | 17.78 ppm/C | 0.143 mV |
| 2 | 01101 | 596.48 mV | 11.27 ppm/C | +3.81 ppm/C | 9.68 ppm/C | 0.424 mV |
| 3 | 10000 | 598.50 mV | 9.39 ppm/C | +2.32 ppm/C | 9.29 ppm/C | 0.025 mV |
| 4 | 01110 | 600.42 mV | 10.69 ppm/C | -8.14 ppm/C | 9.54 ppm/C | 0.734 mV |
| 5 | 10011 | 600.06 mV | 13.31 ppm/C | -11.50 ppm/C | 13.03 ppm/C | 0.042 mV |
| 6 | 01111 | 598.11 mV | 8.35 ppm/C | +1.13 ppm/C | 8.85 ppm/C | 0.142 mV |
| 7 | 01111 | 598.44 mV | 13.78 ppm/C | -11.28 ppm/C | 11.81 ppm/C | 0.840 mV |
| 8 | 10100 | 597.54 mV | 8.96 ppm/C | -5.31 ppm/C | 10.43 ppm/C | 1.522 mV |
| 9 | 01101 | 597.52 mV | 9.42 ppm/C | +1.44 ppm/C | 10.58 ppm/C | 0.204 mV |
| 10 | 10010 | 596.94 mV | 14.24 ppm/C | +8.77 ppm/C | 12.95 ppm/C | 0.220 mV |
| 11 | 10010 | 597.10 mV | 14.43 ppm/C | +9.42 ppm/C | 16.82 ppm/C | 0.533 mV |
| 12 | 01101 | 599.50 mV | 11.14 ppm/C | -5.12 ppm/C | 10.99 ppm/C | 0.072 mV |
| 13 | 01111 | 595.60 mV | 14.66 ppm/C | +8.82 ppm/C | 13.53 ppm/C | 0.197 mV |
| 14 | 10001 | 596.68 mV | 16.93 ppm/C | +13.69 ppm/C | 18.57 ppm/C | 0.315 mV |
| 15 | 01101 | 597.04 mV | 21.36 ppm/C | +17.92 ppm/C | 14.85 ppm/C | 1.226 mV |
| 16 | 10000 | 597.00 mV | 10.77 ppm/C | +2.12 ppm/C | 9.00 ppm/C | 0.318 mV |
| 17 | 10001 | 599.20 mV | 13.14 ppm/C | +6.96 ppm/C | 10.58 ppm/C | 0.448 mV |
| 18 | 01101 | 600.40 mV | 6.98 ppm/C | -1.97 ppm/C | 9.27 ppm/C | 0.898 mV |
| 19 | 10001 | 597.26 mV | 9.39 ppm/C | +3.97 ppm/C | 14.63 ppm/C | 1.059 mV |
| 20 | 10011 | 594.24 mV | 17.53 ppm/C | +12.05 ppm/C | 15.10 ppm/C | 0.410 mV |
| 21 | 01101 | 596.92 mV | 12.89 ppm/C | +6.65 ppm/C | 12.05 ppm/C | 0.207 mV |
| 22 | 10010 | 593.06 mV | 18.00 ppm/C | +13.95 ppm/C | 19.68 ppm/C | 0.345 mV |
| 23 | 10011 | 597.08 mV | 10.79 ppm/C | +5.51 ppm/C | 13.27 ppm/C | 0.546 mV |
| 24 | 10000 | 594.82 mV | 12.67 ppm/C | +6.39 ppm/C | 14.88 ppm/C | 0.424 mV |
| 25 | 10001 | 599.00 mV | 10.37 ppm/C | +4.29 ppm/C | 11.22 ppm/C | 0.189 mV |
| 26 | 10000 | 597.22 mV | 14.60 ppm/C | +10.84 ppm/C | 16.49 ppm/C | 0.359 mV |
| 27 | 01101 | 597.83 mV | 11.41 ppm/C | +6.28 ppm/C | 12.49 ppm/C | 0.208 mV |
| 28 | 01111 | 598.25 mV | 9.64 ppm/C | -3.87 ppm/C | 9.76 ppm/C | 0.022 mV |
| 29 | 01111 | 595.00 mV | 18.78 ppm/C | +13.93 ppm/C | 13.41 ppm/C | 1.124 mV |
| 30 | 01101 | 595.90 mV | 15.34 ppm/C | +10.37 ppm/C | 15.89 ppm/C | 0.088 mV |

| Figure | Value |
|---|---|
| samples with figures | 30 of 30 |
| TC, mean and sigma | 12.96, 3.55 ppm/C |
| TC, worst | 21.36 ppm/C (sample 15) |
| tilt, mean and sigma | +4.63, 7.81 ppm/C |
| samples over 35 ppm/C | 0 |
| TC of the mean of both states, range | 8.85 to 19.68 ppm/C |
| tilt of the mean of both states, sigma | 6.76 ppm/C |
| drift of the state difference, range | 0.022 to 1.522 mV |

Every sample is under the 35 ppm/C limit, and the sigma of 3.55 ppm/C is under the target of 5 ppm/C. The mean of both states carries most of the spread (8.85 to 19.68 ppm/C), and the difference between the states drifts by at most 1.52 mV from -40 to 100 C, so most of what is left still does not flip.

### In CI

The project row tc_mismatch runs the drift bench (`python3 benches/dcsearch.py drift`, state 0 only) on samples 1 to 10 at tt in every CI run, each at its own search, and requires every sample at most 35 ppm/C; tc_mismatch_sigma prints their sigma against the target of 5 ppm/C. Before the compensation change, `signoff run signoff/spancal_ref.toml` gave 8.35 to 18.57 ppm/C, sigma 3.18 ppm/C, the same TCs as samples 1 to 10 above. Each device takes its draws in the order of the extracted netlist, and the change added two resistor units to the drawn op-amp, so the same seeds now draw other dice of the same DC circuit (RZ, RX, CC and CX carry no current at DC): CI gives 7.17 to 25.44 ppm/C (sample 6), sigma 5.07 ppm/C, which misses the stretch target of 5 ppm/C. `make drift-record JOBS=3` on the present netlist, stopped after sample 24 for time, gives over those 24 samples a TC mean of 13.12 ppm/C and a sigma of 4.20 ppm/C, worst 25.44 ppm/C (sample 6), none over 35 ppm/C; the tilt of the mean of both states has a sigma of 8.39 ppm/C and the drift of the state difference stays within 0.059 to 0.895 mV. The table above is the record made before the change.

### Before the core was resized

The same record on the core before the share record was used (commit 9803a1f: Q1 and Q3 single 3.4 um PNPs against 24 of Q2, and A, B and OUT each one pfet_01v8_lvt of W = 18 um, L = 20 um) gave a TC mean of 14.53 ppm/C, a sigma of 6.16 ppm/C and a worst sample of 29.01 ppm/C, on the same seeds with the same command. Ten samples of an earlier draw, judged by the tempco bench's worst of three searches, had given 9.9 to 41.7 ppm/C with a sigma of 8.5 ppm/C.

## Share record

`make shares` runs `signoff sim records/shares.toml shares --corner tt --out build/shares`, which runs records/shares.py on ref_core drawn and extracted with the other leaves as schematics. Each device (every finger of it in the extracted core) is shifted by one sigma of its threshold and, apart, by one sigma of its current factor, from the kit's mismatch coefficients; resistors and capacitors by one sigma of their value, and PNPs by one sigma of their saturation current. For each shift the record makes the search at 27 C as calibration does (in both swap states over all codes, through the comparator's measured threshold for the comparator and hold pair), sweeps the calibrated VREF from -40 to 100 C, and reads the change of the tilt and of the level at 27 C. Groups add in RSS, each device's two parameters and both sides of a pair counted. 203 shifts ran; the two capacitors of the op-amp carry no DC current and were not moved.

| Group | Tilt before | Tilt now | Level before | Level now |
|---|---|---|---|---|
| A against B mirror | 7.58 ppm/C | 6.16 ppm/C | 1.86 mV | 1.45 mV |
| Q1 | 10.57 ppm/C | 5.57 ppm/C | | 0.21 mV |
| OUT mirror | 3.96 ppm/C | 3.27 ppm/C | 1.14 mV | 0.90 mV |
| op-amp load | 3.49 ppm/C | 2.82 ppm/C | | 0.01 mV |
| R2 | 2.69 ppm/C | 2.07 ppm/C | | 0.37 mV |
| Q3 | 3.29 ppm/C | 1.74 ppm/C | | 0.07 mV |
| trim DAC | | 0.75 ppm/C | | 0.30 mV |
| Q2 | | 0.69 ppm/C | | 0.03 mV |
| op-amp pair | | 0.54 ppm/C | | 0.02 mV |
| R1 | | 0.50 ppm/C | | 0.10 mV |
| comparator | | 0.48 ppm/C | 1.78 mV | 0.84 mV |
| master and C | | 0.10 ppm/C | | 0.11 mV |
| R3 | | 0.02 ppm/C | | 0.11 mV |
| trim step (quantisation, step / sqrt 12) | | | 0.88 mV | 0.80 mV |
| predicted TC sigma, from all shifts drawn together | 7.07 ppm/C | 4.43 ppm/C | | |
| predicted level sigma after calibration | | | 3.05 mV | 2.16 mV |

"Before" is the same record on the core of commit 9803a1f; only its largest groups are typed in here. "Now" is the present design; the other groups (op-amp sources, tail and second stage, R4, the hold pair, the start-up, the swap switches, the output filter) are each under 0.33 ppm/C and 0.08 mV. The record predicts a TC sigma of 4.43 ppm/C and a mean of 13.39 ppm/C, against 3.55 and 12.96 ppm/C sampled over 30 dice above, and a level sigma after calibration of 2.16 mV.

### What was changed, and why

The record before ranked Q1, the A against B mirror and the OUT mirror first in tilt, and the A against B mirror, the comparator and OUT first in level, none of which the swap flips. The core was changed at those sources (commit 0ec3d00 and after; the schematics and the drawn core together, DRC and LVS clean with signoff run signoff/ref_core.toml):

- Q1 and Q3 became four units each, with 96 of Q2 (the same ratio of 24), in one 12 x 12 array: Q1 the centre 2 x 2, Q2 the rest of the inner 10 x 10, Q3 the middle of each side of the dummy ring, so that all three share a centroid and Q1's and Q3's saturation currents average over four devices (Q1's tilt from 10.57 to 5.57 ppm/C, Q3's from 3.29 to 1.74).
- A, B, OUT and C became stacks of two halves of W = 25.5 um, L = 14 um (714 um2 of gate against 360 um2 for W = 18 um, L = 20 um), at about the same W/L, which lowers the mirrors' threshold spread (A against B from 7.58 to 6.16 ppm/C, OUT from 3.96 to 3.27).
- R2 became 30 units with the tap at 27 of them (k = 0.9, from 23/28), and R3 16 units, with the tap raised for headroom at fs, 1.62 V, 100 C.
- The comparator's input pair went from W = 16 um, L = 3 um to W = 24 um, L = 4.5 um, in two fingers each (commit 5c9289f), and its share of the level fell from 1.78 to 0.84 mV.

The A against B mirror is still the largest share of both tilt and level. Swapping A and B with the op-amp would calibrate their ratio at 27 C only, not its tilt (DR31), so the next step is a TC trim from outside, which comes with the modes.
