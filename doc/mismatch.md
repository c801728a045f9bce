# Mismatch record

The mismatch bench was run on 200 samples at tt, outside CI, with `make mismatch-long JOBS=4` on the drawn core extracted (the other leaves as schematics), which runs

```
signoff sim signoff/spancal_ref.toml mismatch --corner tt --samples 200 -j 4 --out build/mismatch_long
python3 tools/mismatch_summary.py build/mismatch_long/spec/mismatch --samples 200
```

and took about 80 minutes with four jobs beside other runs. Each sample draws the PDK's device mismatch, searches the code at 27 C on operating points in both swap states as calibration does, measures the comparator's threshold on the two hold capacitors near balance, and searches again with that threshold. Sample N uses seed N, so the first 30 samples are the ones that CI runs, and they give the same figures as CI.

Each device takes its draws in the order of the extracted netlist. The compensation change added two resistor units to the drawn op-amp, so the same seeds now draw other dice of the same DC circuit (RZ, RX, CC and CX carry no current at DC). The table below is the record made before the change. `make mismatch-long JOBS=7` on the present netlist was stopped at sample 148 for time; its samples 1 to 139 give 2.12 mV after calibration (mean 597.36 mV, worst sample 60 at 590.93 mV, none outside 588 to 612 mV), 7.55 mV before, a code sigma of 2.58 steps and a comparator threshold sigma of 1.19 mV, and its samples 1 to 30 give CI's 1.88 and 9.04 mV.

| Figure | 200 samples | First 30 samples | Limit |
|---|---|---|---|
| calibrated VREF, sigma | 2.00 mV | 2.08 mV | at most 4 mV |
| calibrated VREF, mean | 597.25 mV | | |
| uncalibrated VREF, sigma | 6.90 mV | 6.65 mV | printed |
| calibrated VREF, range | 591.62 to 602.88 mV | | 588 to 612 mV at every corner |
| code, mean and sigma | 15.19, 2.46 steps | | |
| codes at a range end (00000 or 11111) | 0 | | |
| comparator threshold on the two capacitors, sigma | 1.09 mV | 1.15 mV | |

Every sample gave its figures, and no sample left 0.588 to 0.612 V. The worst sample is 91, at 591.62 mV with code 10001. The sigma after calibration went from 2.89 mV on the design before the share record (below) to 2.00 mV, with the larger comparator pair (threshold from 3.29 to 1.09 mV) and the larger mirrors; the split of what remains is in the datasheet, under Drift and accuracy over mismatch.

![Mismatch histogram](mismatch.png)

The histogram is written by tools/plot_mismatch.py from that record (`make plots`).

## Record before the core was resized

The same bench, then on the full code table, on the extracted core of the design before commit 0ec3d00:

| Figure | 200 samples | First 30 samples | Limit |
|---|---|---|---|
| calibrated VREF, sigma | 2.89 mV | 2.23 mV | at most 4 mV |
| calibrated VREF, mean | 600.32 mV | | |
| uncalibrated VREF, sigma | 7.08 mV | 6.18 mV | printed |
| calibrated VREF, range | 592.25 to 609.67 mV | | 588 to 612 mV at every corner |
| code, mean and sigma | 15.21, 2.29 steps | | |
| codes at a range end (00000 or 11111) | 0 | | |
| comparator threshold on the two capacitors, sigma | 3.29 mV | 3.53 mV | |

## Earlier record on the schematics

Before ref_core was drawn, the same bench ran on 200 samples of the schematics (commit 6827f87 and later, whose DC circuit and bench were the same). The extracted core draws its mismatch per extracted finger, in another order, so its sample N is not the schematic's sample N. The schematic record used a ramp of +/-100 nA in the comparator run and looked at every strobe (benches/dcsearch.py has the present ramp).

| Figure | 200 samples | First 30 samples | Limit |
|---|---|---|---|
| calibrated VREF, sigma | 3.04 mV | 3.05 mV | at most 4 mV |
| calibrated VREF, mean | 599.87 mV | 599.52 mV | |
| uncalibrated VREF, sigma | 7.00 mV | 6.61 mV | printed |
| calibrated VREF, range | 590.05 to 611.38 mV | | 588 to 612 mV at every corner |
| code, mean and sigma | 15.22, 2.26 steps | 15.33, 2.19 steps | |
| codes at a range end (00000 or 11111) | 0 | 0 | |
| comparator threshold on the two capacitors, sigma | 3.08 mV | 3.24 mV | |

Every sample gave its figures, and no sample left 0.588 to 0.612 V. The worst sample is 189, at 611.38 mV with code 10010, where the comparator's threshold on the two capacitors is -5.3 mV. The next are sample 179 at 590.05 mV (threshold +8.7 mV) and sample 145 at 608.01 mV.

## Reading the records

On the present design the code spread of 2.46 steps (0.55 mV at the op-amp input, against the offset-share record's 0.51 mV) leaves the range of 15.5 steps either side at about 6 sigma. The comparator is no longer the largest term after calibration: its 1.09 mV threshold moves VREF by about half of that, and the errors that the swap does not flip, 1.80 mV in the share record (doc/drift.md), carry most of the 2.00 mV. The calibration record on the model (doc/datasheet.md), which now draws that level beside the op-amp offset and the comparator threshold, gives 2.14 mV after calibration over 1,000 runs. On the earlier records above, the comparator's 3.1 to 3.3 mV threshold was the largest term.

## Transient calibration of mismatch samples

`make transient-calibration` runs

```
signoff sim records/transient_calibration.toml transient --corner tt --samples 5 -j 2 --out build/transient_calibration
python3 records/transient_calibration.py --summary build/transient_calibration/spec/transient --samples 5
```

For each of samples 1 to 5 it makes the mismatch bench's DC search, then a whole power-up calibration of the same die with ref_cal in d_cosim (the calibrate bench with the IP placed first, so that ngspice draws the same mismatch; the threshold shifts of 26 devices are printed in both decks and must agree). A transient code may differ from the DC code by one only where the DC search made a decision within a quarter of a code of its threshold. On the present design:

| sample | DC code | transient code | closest DC decision (codes) | VREF, DC (V) | VREF (V) | done (us) | motion (mV) | devices drawn alike | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 10000 | 01111 | 0.015 | 0.59806 | 0.59525 | 97.25 | 1.316 | 26 | one code apart, DC decision near its threshold |
| 2 | 01101 | 01101 | 0.042 | 0.59648 | 0.59648 | 97.25 | 0.815 | 26 | same code |
| 3 | 10000 | 10000 | 0.260 | 0.59850 | 0.59849 | 97.75 | 1.100 | 26 | same code |
| 4 | 01110 | 01110 | 0.171 | 0.60041 | 0.60041 | 97.25 | 0.838 | 26 | same code |
| 5 | 10100 | 10011 | 0.105 | 0.60288 | 0.60006 | 98.25 | 0.466 | 26 | one code apart, DC decision near its threshold |

Three samples end at the DC code with VREF within 0.01 mV of the DC search's. Samples 1 and 5 end one code lower, where the DC search decided within 0.015 and 0.105 codes of its threshold; that close, VREF's remaining motion before the openings (0.47 to 1.32 mV on these dice, against the design target of 0.3 mV) and the transient's own charge steps can tip the decision either way. Such a die lands one step (about 2.8 mV) from where the DC search puts it, still within the rows.

