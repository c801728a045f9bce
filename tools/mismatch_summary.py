#!/usr/bin/env python3
"""Mismatch sample summary"""
import argparse
import math
import os
import re
import sys

import numpy as np

FIGURES = ("code", "vref_cal_mv", "vref_uncal_mv", "comparator_offset_mv")
WINDOW_MV = (588.0, 612.0)
CODES = 32


def read_sample(path, figures=FIGURES):
    """Return the figures of one sample's command.log, or the reason there are none."""
    if not os.path.exists(path):
        return None, "no command.log"
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match and match.group(1) in figures:
                try:
                    value = float(match.group(2))
                except ValueError:
                    return None, f"unreadable {match.group(1)} '{match.group(2)}'"
                if not math.isfinite(value):
                    return None, f"{match.group(1)} is {match.group(2)}"
                found[match.group(1)] = value
    missing = [name for name in figures if name not in found]
    if missing:
        return None, "missing " + ", ".join(missing)
    return found, ""


def summary(folder, expected, names=FIGURES):
    """Return (rows of good samples, failures) for the samples 1 to expected under folder."""
    rows, failures = [], []
    for sample in range(1, expected + 1):
        path = os.path.join(folder, f"tt_sample_{sample}", "command.log")
        figures, reason = read_sample(path, names)
        if figures is None:
            failures.append((sample, reason))
        else:
            rows.append((sample, figures))
    return rows, failures


def report(rows, failures, expected):
    """Print the table and return the number of samples outside the window or failed."""
    if len(rows) < 2:
        raise SystemExit("mismatch_summary: fewer than two samples have figures")
    calibrated = np.array([figures["vref_cal_mv"] for _, figures in rows])
    uncalibrated = np.array([figures["vref_uncal_mv"] for _, figures in rows])
    codes = np.array([figures["code"] for _, figures in rows])
    thresholds = np.array([figures["comparator_offset_mv"] for _, figures in rows])
    worst = int(np.argmax(np.abs(calibrated - 600.0)))
    outside = [(sample, figures) for sample, figures in rows
               if not WINDOW_MV[0] <= figures["vref_cal_mv"] <= WINDOW_MV[1]]
    ends = int(np.sum((codes == 0) | (codes == CODES - 1)))

    print("| Figure | Value |")
    print("|---|---|")
    print(f"| samples with figures | {len(rows)} of {expected} |")
    print(f"| calibrated VREF, mean | {calibrated.mean():.2f} mV |")
    print(f"| calibrated VREF, sigma | {calibrated.std(ddof=1):.2f} mV |")
    print(f"| uncalibrated VREF, sigma | {uncalibrated.std(ddof=1):.2f} mV |")
    print(f"| code, mean and sigma | {codes.mean():.2f}, {codes.std(ddof=1):.2f} steps |")
    print(f"| comparator threshold on the two capacitors, sigma | {thresholds.std(ddof=1):.2f} mV |")
    print(f"| codes at a range end (0 or 31) | {ends} |")
    print(f"| worst sample | {rows[worst][0]}, {calibrated[worst]:.2f} mV at code {int(codes[worst])} |")
    print(f"| samples outside {WINDOW_MV[0]:.0f} to {WINDOW_MV[1]:.0f} mV | {len(outside)} |")
    for sample, figures in outside:
        print(f"| outside: sample {sample} | {figures['vref_cal_mv']:.2f} mV at code {int(figures['code'])} |")
    for sample, reason in failures:
        print(f"| failed: sample {sample} | {reason} |")
    return len(outside) + len(failures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the mismatch bench's folder, holding tt_sample_N")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args()
    print(f"mismatch_summary: reading {args.samples} samples in {args.folder}", file=sys.stderr)
    rows, failures = summary(args.folder, args.samples)
    misses = report(rows, failures, args.samples)
    print(f"mismatch_summary: {misses} samples outside the window or failed", file=sys.stderr)
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
