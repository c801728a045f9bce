#!/usr/bin/env python3
"""Start-up figures"""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from spancal.measure import drop_repeated_times, figure_line, read_wrdata, settle_time  # noqa: E402

CASES = ["reset_fast", "reset_slow", "adverse0_fast", "adverse0_slow", "adverse1_fast", "adverse1_slow"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vref = drop_repeated_times(read_wrdata(os.path.join(folder, "startup_vref.txt"), CASES))
    kick = drop_repeated_times(read_wrdata(os.path.join(folder, "startup_kick.txt"), CASES))
    time = vref["time"]
    last = time >= time[-1] - 20e-6
    figures = {}
    for case in CASES:
        final = float(np.mean(vref[case][last]))
        if final < 0.5:
            raise SystemExit(f"startup_post: {case} ends at {final:.3f} V, the core did not start")
        within = settle_time(time, vref[case], final, 0.01)
        injected = float(np.max(np.abs(kick[case][last])))
        print(f"startup_post: {case}, VREF {final:.4f} V, within 1 % at {within * 1e6:.1f} us, "
              f"start-up current {injected * 1e9:.3f} nA", flush=True)
        figures[case] = (within, injected)

    print(figure_line("t_fast_us", figures["reset_fast"][0] * 1e6))
    print(figure_line("t_slow_us", figures["reset_slow"][0] * 1e6))
    print(figure_line("i_startup_na", max(injected for _, injected in figures.values()) * 1e9))
    for case in CASES[2:]:
        print(figure_line(f"t_{case}_us", figures[case][0] * 1e6))


if __name__ == "__main__":
    main()
