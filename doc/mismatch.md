# Mismatch record

The mismatch bench was run on 200 samples at tt, outside CI, on the schematics of the present design before ref_core was drawn (commit 6827f87 and later, whose DC circuit and bench were the same). The figures below are that record. `make mismatch-long` now simulates the extracted core, whose devices draw their mismatch in another order, so its sample N is not the schematic's sample N, and its comparator run uses the wider ramp and the settling strobes described in benches/dcsearch.py. You can repeat it with `make mismatch-long`, which runs

```
signoff sim signoff/spancal_ref.toml mismatch --corner tt --samples 200 -j 3 --out build/mismatch_long
python3 tools/mismatch_summary.py build/mismatch_long/spec/mismatch --samples 200
```

and takes about 90 minutes on three cores. Each sample draws the PDK's device mismatch, solves both swap states at every code, measures the comparator's threshold on the two hold capacitors near balance, and applies the SAR search to the DC solutions. Sample N uses seed N, so the first 30 samples are the ones that CI runs.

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

The code spread of 2.26 steps agrees with the offset-share record (2.16 steps at tt), so the range of 15.5 steps either side covers about 7 sigma of the op-amp's offset. The comparator's threshold is now the largest term after calibration. A threshold t moves the calibrated VREF by about t/2, so its 3.1 mV sigma gives about 1.5 mV, against 1.0 mV in the plan's budget.
