#!/usr/bin/env python3
"""Ripple figures"""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from spancal.measure import _waveform, figure_line, peak_to_peak, read_wrdata  # noqa: E402

# peak-to-peak over the last 4 us, where the OUT gate filter has settled
START = 12e-6
STOP = 16e-6

# Means over the last 4 us, a whole number of periods at 20 and at 2.5 MHz.
# The 4 us before must give the same shift, or the run has not settled.
MEAN_START = 12e-6
EARLY_START = 8e-6
SETTLED_MV = 0.05


def window_mean(time, values, start, stop):
    """Time average of values over start <= t <= stop, trapezoidal, with the
    values interpolated at both ends of the window."""
    time, values = _waveform(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} not inside {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([np.interp([start], time, values), values[inside], np.interp([stop], time, values)])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def mean_shift(time, with_square, without, start, stop):
    """Mean of the run with the square minus the mean of the run without it."""
    return window_mean(time, with_square, start, stop) - window_mean(time, without, start, stop)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    wave = read_wrdata(os.path.join(folder, "ripple.txt"), ["vref", "vdd", "vref_quiet"])
    time = wave["time"]

    # check that the square reached the supply pin
    supply = peak_to_peak(time, wave["vdd"], START, STOP) * 1e3
    print(f"ripple_post: {supply:.1f} mV p-p on the supply pin", flush=True)
    if supply < 90:
        raise SystemExit("ripple_post: the square did not reach the supply pin")

    # compare the mean shift in two windows
    shift = mean_shift(time, wave["vref"], wave["vref_quiet"], MEAN_START, STOP) * 1e3
    early = mean_shift(time, wave["vref"], wave["vref_quiet"], EARLY_START, MEAN_START) * 1e3
    print(f"ripple_post: VREF shift {early:.4f} mV over {EARLY_START * 1e6:.0f} to {MEAN_START * 1e6:.0f} us, "
          f"{shift:.4f} mV over {MEAN_START * 1e6:.0f} to {STOP * 1e6:.0f} us", flush=True)
    if abs(shift - early) > SETTLED_MV:
        raise SystemExit("ripple_post: the mean shift has not settled")

    print(figure_line("vdd_pp_mv", supply))
    print(figure_line("vref_pp_mv", peak_to_peak(time, wave["vref"], START, STOP) * 1e3))
    print(figure_line("vref_shift_mv", shift))
    print(figure_line("vref_shift_abs_mv", abs(shift)))


if __name__ == "__main__":
    main()
