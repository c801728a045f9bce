#!/usr/bin/env python3
"""Calibrate transient figures"""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from spancal.measure import drop_repeated_times, figure_line, read_wrdata, settle_time  # noqa: E402

BITS = ["code4", "code3", "code2", "code1", "code0"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = ["vref", "done"] + BITS + ["half"]
    wave = drop_repeated_times(read_wrdata(os.path.join(folder, "calibrate.txt"), names))
    time = wave["time"]
    high = 0.5 * wave["done"].max()

    # done and the code it leaves
    done = np.flatnonzero(wave["done"] > high)
    if done.size == 0 or wave["done"][-1] < high:
        raise SystemExit("calibrate_post: done never rose")
    done_at = time[done[0]]
    code = sum(int(wave[name][-1] > high) << (4 - index) for index, name in enumerate(BITS))
    half = int(wave["half"][-1] > high)

    # VREF within 1 % of its final value, counted from the start of the ramp
    final = float(np.mean(wave["vref"][time >= time[-1] - 5e-6]))
    within = settle_time(time, wave["vref"], final, 0.01)
    settle = max(done_at, within)

    print(figure_line("done_us", done_at * 1e6))
    print(figure_line("vref_within_us", within * 1e6))
    print(figure_line("settle_us", settle * 1e6))
    print(figure_line("code", code))
    print(figure_line("half", half))


if __name__ == "__main__":
    main()
