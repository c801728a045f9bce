#!/usr/bin/env python3
"""Ripple figures"""
import os
import sys

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from spancal.measure import figure_line, peak_to_peak, read_wrdata  # noqa: E402

# last 5 us of the run, where the OUT gate filter has settled
START = 25e-6
STOP = 30e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    wave = read_wrdata(os.path.join(folder, "ripple.txt"), ["vref", "vdd"])
    supply = peak_to_peak(wave["time"], wave["vdd"], START, STOP) * 1e3
    print(f"ripple_post: {supply:.1f} mV p-p on the supply pin", flush=True)
    if supply < 90:
        raise SystemExit("ripple_post: the square did not reach the supply pin")
    print(figure_line("vdd_pp_mv", supply))
    print(figure_line("vref_pp_mv", peak_to_peak(wave["time"], wave["vref"], START, STOP) * 1e3))


if __name__ == "__main__":
    main()
