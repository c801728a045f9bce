#!/usr/bin/env python3
"""Calibrate transient figures"""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from spancal.measure import drop_repeated_times, figure_line, read_wrdata, settle_time  # noqa: E402

BITS = ["code4", "code3", "code2", "code1", "code0"]

# VREF and the supply current are read 15 to 20 us after done, and VREF again
# 25 to 30 us after done to show that it no longer moves.
READ_FROM = 15e-6
READ_TO = 20e-6
CHECK_FROM = 25e-6
CHECK_TO = 30e-6

# A decision is made on what the capacitor holds as its switch opens, so VREF
# must have stopped moving in the clock before. The switch's own charge kicks
# VREF within the gate's edge, so VREF is read 5 ns before the gate crosses
# half the supply.
MOTION_WINDOW = 0.5e-6
MOTION_LEAD = 5e-9


def window_mean(time, values, start, stop):
    """Time-weighted mean of a waveform over start to stop, interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us is not inside the run, "
                         f"{time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([np.interp([start], time, values), values[inside], np.interp([stop], time, values)])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def falling_edges(time, values, level):
    """Times at which a waveform falls through level, interpolated."""
    above = values > level
    edges = np.flatnonzero(above[:-1] & ~above[1:])
    return time[edges] + (level - values[edges]) / (values[edges + 1] - values[edges]) * (
        time[edges + 1] - time[edges])


def rising_edge(time, values, level):
    """First time at which a waveform rises through level and stays above it to the end."""
    above = values > level
    if not above[-1]:
        raise ValueError("the waveform ends low")
    below = np.flatnonzero(~above)
    if below.size == 0:
        return float(time[0])
    k = below[-1]
    return float(time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k]))


def switch_openings(time, values, high, done_at, count):
    """Times at which a hold switch opens before done, as its gate falls through half of high."""
    openings = falling_edges(time, values, 0.5 * high)
    openings = openings[openings < done_at]
    if openings.size != count:
        raise ValueError(f"{openings.size} openings before done, expected {count}")
    return openings


def motion_before(time, vref, openings, window=MOTION_WINDOW, lead=MOTION_LEAD):
    """|VREF(t) - VREF(t - window)| with t lead before each opening."""
    end = openings - lead
    if np.any(end - window < time[0]):
        raise ValueError("an opening comes less than one window after the start of the run")
    return np.abs(np.interp(end, time, vref) - np.interp(end - window, time, vref))


def read_waves(folder):
    """Read both files that the calibrate decks write, on one time scale."""
    names = ["vref", "done"] + BITS + ["half"]
    wave = drop_repeated_times(read_wrdata(os.path.join(folder, "calibrate.txt"), names))
    hold = drop_repeated_times(read_wrdata(os.path.join(folder, "calibrate_hold.txt"),
                                           ["vref", "done", "sample", "track", "isup"]))
    if wave["time"].size != hold["time"].size or np.any(wave["time"] != hold["time"]):
        raise ValueError("calibrate.txt and calibrate_hold.txt have different time points")
    wave.update({name: hold[name] for name in ("sample", "track", "isup")})
    return wave


def calibration_figures(wave):
    """Return the figures of one power-up with calibration, in print order."""
    time = wave["time"]
    high = 0.5 * wave["done"].max()
    if high <= 0:
        raise ValueError("done never rose")

    # done and the code it leaves
    done_at = rising_edge(time, wave["done"], high)
    code = sum(int(wave[name][-1] > high) << (4 - index) for index, name in enumerate(BITS))
    half = int(wave["half"][-1] > high)

    # VREF and the supply current at a fixed time after done
    vref = window_mean(time, wave["vref"], done_at + READ_FROM, done_at + READ_TO)
    later = window_mean(time, wave["vref"], done_at + CHECK_FROM, done_at + CHECK_TO)
    isup = window_mean(time, wave["isup"], done_at + READ_FROM, done_at + READ_TO)
    if not 0 < vref < 2 * high:
        raise ValueError(f"VREF of {vref:.4g} V after done is outside the supply")
    if isup >= 0:
        raise ValueError(f"supply current of {isup:.4g} A flows into the source")

    # VREF within 1 % of that value, counted from the start of the ramp
    within = settle_time(time, wave["vref"], vref, 0.01)

    # VREF's motion in the clock before each hold switch opens
    sample = motion_before(time, wave["vref"],
                           switch_openings(time, wave["sample"], wave["sample"].max(), done_at, len(BITS)))
    track = motion_before(time, wave["vref"],
                          switch_openings(time, wave["track"], wave["track"].max(), done_at, len(BITS)))

    return {
        "done_us": done_at * 1e6,
        "vref_v": vref,
        "vref_change_mv": abs(later - vref) * 1e3,
        "idd_ua": -isup * 1e6,
        "vref_within_us": within * 1e6,
        "settle_us": max(done_at, within) * 1e6,
        "code": code,
        "half": half,
        "sample_motion_mv": sample.max() * 1e3,
        "track_motion_mv": track.max() * 1e3,
        "vref_motion_mv": max(sample.max(), track.max()) * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = calibration_figures(read_waves(folder))
    except ValueError as error:
        raise SystemExit(f"calibrate_post: {error}") from None
    for name, value in figures.items():
        print(figure_line(name, value))


if __name__ == "__main__":
    main()
