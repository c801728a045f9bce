#!/usr/bin/env python3
"""Start-up figures"""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from spancal.measure import (crossings, drop_repeated_times, figure_line, read_wrdata,  # noqa: E402
                             settle_time)

CASES = ["reset_fast", "reset_slow", "adverse0_fast", "adverse0_slow", "adverse1_fast", "adverse1_slow"]


def ready_figures(time, ready, vref, threshold):
    """(edges, time of the first rise, VREF there) of one ready waveform.

    A ready that stays below the threshold has no edges and no rise. One
    that starts above it is an error, because every case starts unpowered.
    """
    if np.all(np.asarray(ready, dtype=float) < threshold):
        return 0, None, None
    times, signs = crossings(time, ready, threshold)
    if signs[0] < 0:
        raise ValueError("ready is high from the start")
    rise = float(times[0])
    return len(times), rise, float(np.interp(rise, time, vref))


def worst_edges(counts):
    """The count furthest from a single rise, the larger one of a tie."""
    return max(counts, key=lambda count: (abs(count - 1), count))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("startup_post: SIGNOFF_VDD is not set, so ready has no threshold")
    threshold = 0.5 * float(os.environ["SIGNOFF_VDD"])
    vref = drop_repeated_times(read_wrdata(os.path.join(folder, "startup_vref.txt"), CASES))
    ready = drop_repeated_times(read_wrdata(os.path.join(folder, "startup_ready.txt"), CASES))
    kick = drop_repeated_times(read_wrdata(os.path.join(folder, "startup_kick.txt"), CASES))
    time = vref["time"]
    if not np.array_equal(ready["time"], time):
        raise SystemExit("startup_post: ready and VREF are on different time points")
    last = time >= time[-1] - 20e-6
    figures = {}
    for case in CASES:
        final = float(np.mean(vref[case][last]))
        if final < 0.5:
            raise SystemExit(f"startup_post: {case} ends at {final:.3f} V, the core did not start")
        within = settle_time(time, vref[case], final, 0.01)
        injected = float(np.max(np.abs(kick[case][last])))
        edges, rise, at_rise = ready_figures(time, ready[case], vref[case], threshold)
        shown = "never rises" if rise is None else (
            f"rises at {rise * 1e6:.2f} us with VREF {at_rise:.4f} V ({at_rise / final:.3f} of final)")
        print(f"startup_post: {case}, VREF {final:.4f} V, within 1 % at {within * 1e6:.1f} us, "
              f"start-up current {injected * 1e9:.3f} nA, ready {shown}, {edges} edges", flush=True)
        figures[case] = (within, injected, edges, rise, at_rise, final)

    print(figure_line("t_fast_us", figures["reset_fast"][0] * 1e6))
    print(figure_line("t_slow_us", figures["reset_slow"][0] * 1e6))
    print(figure_line("i_startup_na", max(figure[1] for figure in figures.values()) * 1e9))
    for case in CASES[2:]:
        print(figure_line(f"t_{case}_us", figures[case][0] * 1e6))

    # ready in the reset cases, and the worst count of the adverse ones
    for ramp in ("fast", "slow"):
        _, _, edges, rise, at_rise, final = figures[f"reset_{ramp}"]
        print(figure_line(f"ready_edges_{ramp}", edges))
        if rise is not None:
            print(figure_line(f"t_ready_{ramp}_us", rise * 1e6))
            print(figure_line(f"vref_at_ready_{ramp}_v", at_rise))
            print(figure_line(f"ready_vref_ratio_{ramp}", at_rise / final))
    print(figure_line("ready_edges_adverse", worst_edges([figures[case][2] for case in CASES[2:]])))


if __name__ == "__main__":
    main()
