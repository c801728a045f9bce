#!/usr/bin/env python3
"""Drift sample summary"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mismatch_summary import summary  # noqa: E402

FIGURES = ("code", "vref_27_v", "tc_ppm", "tilt_ppm")
STATE_FIGURES = ("tc_state1_ppm", "tc_mean_ppm", "tilt_mean_ppm", "difference_drift_mv")
LIMIT_PPM = 35.0


def report(rows, failures, expected, states):
    """Print every sample and the statistics, and return the samples over the limit or failed."""
    if len(rows) < 2:
        raise SystemExit("drift_summary: fewer than two samples have figures")
    tc = np.array([figures["tc_ppm"] for _, figures in rows])
    tilt = np.array([figures["tilt_ppm"] for _, figures in rows])
    over = [sample for sample, figures in rows if figures["tc_ppm"] > LIMIT_PPM]
    worst = int(np.argmax(tc))

    # one line a sample
    head = "| Sample | Code | VREF at 27 C | TC | Tilt |"
    rule = "|---|---|---|---|---|"
    if states:
        head += " TC of the mean of both states | Drift of the state difference |"
        rule += "---|---|"
    print(head)
    print(rule)
    for sample, figures in rows:
        line = (f"| {sample} | {int(figures['code']):05b} | {figures['vref_27_v'] * 1e3:.2f} mV | "
                f"{figures['tc_ppm']:.2f} ppm/C | {figures['tilt_ppm']:+.2f} ppm/C |")
        if states:
            line += f" {figures['tc_mean_ppm']:.2f} ppm/C | {figures['difference_drift_mv']:.3f} mV |"
        print(line)
    for sample, reason in failures:
        print(f"| {sample} | failed: {reason} |")

    # statistics
    print()
    print("| Figure | Value |")
    print("|---|---|")
    print(f"| samples with figures | {len(rows)} of {expected} |")
    print(f"| TC, mean and sigma | {tc.mean():.2f}, {tc.std(ddof=1):.2f} ppm/C |")
    print(f"| TC, worst | {tc[worst]:.2f} ppm/C (sample {rows[worst][0]}) |")
    print(f"| tilt, mean and sigma | {tilt.mean():+.2f}, {tilt.std(ddof=1):.2f} ppm/C |")
    print(f"| samples over {LIMIT_PPM:.0f} ppm/C | {len(over)} |")
    if states:
        mean = np.array([figures["tc_mean_ppm"] for _, figures in rows])
        tilt_mean = np.array([figures["tilt_mean_ppm"] for _, figures in rows])
        drift = np.array([figures["difference_drift_mv"] for _, figures in rows])
        print(f"| TC of the mean of both states, range | {mean.min():.2f} to {mean.max():.2f} ppm/C |")
        print(f"| tilt of the mean of both states, sigma | {tilt_mean.std(ddof=1):.2f} ppm/C |")
        print(f"| drift of the state difference, range | {drift.min():.3f} to {drift.max():.3f} mV |")
    for sample in over:
        print(f"| over the limit: sample {sample} | {dict(rows)[sample]['tc_ppm']:.2f} ppm/C |")
    for sample, reason in failures:
        print(f"| failed: sample {sample} | {reason} |")
    return len(over) + len(failures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the drift bench's folder, holding tt_sample_N")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--states", action="store_true", help="the samples swept both swap states")
    args = parser.parse_args()
    print(f"drift_summary: reading {args.samples} samples in {args.folder}", file=sys.stderr)
    names = FIGURES + (STATE_FIGURES if args.states else ())
    rows, failures = summary(args.folder, args.samples, names)
    misses = report(rows, failures, args.samples, args.states)
    print(f"drift_summary: {misses} samples over {LIMIT_PPM:.0f} ppm/C or failed", file=sys.stderr)
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
