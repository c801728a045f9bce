#!/usr/bin/env python3
"""Mismatch histogram"""
import argparse
import os
import sys

import numpy as np
from matplotlib.ticker import MaxNLocator

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mismatch_summary import WINDOW_MV, summary  # noqa: E402
from plot_common import common_source, new_figure, save  # noqa: E402

BIN_MV = 1.0


def load(folder, samples, max_failed=0):
    """Calibrated and uncalibrated VREF in mV of the samples with figures, and the failed ones."""
    rows, failures = summary(folder, samples)
    for sample, reason in failures:
        print(f"plot_mismatch: sample {sample} failed, {reason}", flush=True)
    if len(failures) > max_failed:
        raise SystemExit(f"plot_mismatch: {len(failures)} of {samples} samples failed, "
                         f"more than the {max_failed} allowed")
    if len(rows) < 2:
        raise SystemExit("plot_mismatch: fewer than two samples have figures")
    calibrated = np.array([figures["vref_cal_mv"] for _, figures in rows])
    uncalibrated = np.array([figures["vref_uncal_mv"] for _, figures in rows])
    return calibrated, uncalibrated, [sample for sample, _ in rows], failures


def bin_edges(*sets):
    """Edges a bin apart, on whole millivolts, covering every value and the window."""
    low = min(WINDOW_MV[0], *(values.min() for values in sets)) - 2 * BIN_MV
    high = max(WINDOW_MV[1], *(values.max() for values in sets)) + 2 * BIN_MV
    return np.arange(np.floor(low), np.ceil(high) + BIN_MV, BIN_MV)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the mismatch bench's folder, holding tt_sample_N")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--max-failed", type=int, default=0, help="samples without figures that are tolerated")
    parser.add_argument("--run", required=True, help="the run's name for the title")
    parser.add_argument("--png", required=True)
    args = parser.parse_args()

    # read the samples
    print(f"plot_mismatch: reading {args.samples} samples in {args.folder}", flush=True)
    calibrated, uncalibrated, good, failures = load(args.folder, args.samples, args.max_failed)
    try:
        source = common_source([os.path.join(args.folder, f"tt_sample_{sample}", "cells.spice") for sample in good])
    except ValueError as error:
        sys.exit(f"plot_mismatch: {error}")
    sigma_cal, sigma_uncal = calibrated.std(ddof=1), uncalibrated.std(ddof=1)
    outside = int(np.sum((calibrated < WINDOW_MV[0]) | (calibrated > WINDOW_MV[1])))
    print(f"plot_mismatch: {len(good)} samples, sigma {sigma_cal:.2f} mV after calibration, "
          f"{sigma_uncal:.2f} mV before, {outside} outside the window", flush=True)

    # draw both histograms and the corner window
    figure, (axis,) = new_figure()
    edges = bin_edges(calibrated, uncalibrated)
    axis.hist(uncalibrated, bins=edges, color="tab:orange", alpha=0.6,
              label=f"before calibration (code 10000), sigma {sigma_uncal:.2f} mV")
    axis.hist(calibrated, bins=edges, color="tab:blue", alpha=0.7,
              label=f"after calibration, sigma {sigma_cal:.2f} mV")
    for edge in WINDOW_MV:
        axis.axvline(edge, color="k", ls="--", lw=1)
    axis.axvspan(*WINDOW_MV, color="0.93", zorder=0, label="corner window, 588 to 612 mV")
    axis.set_ylim(0, axis.get_ylim()[1] * 1.3)
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.set_xlabel("VREF at 27 C (mV)")
    axis.set_ylabel("samples per 1 mV bin")
    counted = f"{len(good)} samples" + (f", {len(failures)} failed" if failures else "")
    axis.set_title(f"VREF mismatch at tt, {args.run}, {counted}, {source}", fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    save(figure, args.png, "plot_mismatch")


if __name__ == "__main__":
    main()
