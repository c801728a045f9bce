#!/usr/bin/env python3
"""Supply rejection plot"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from plot_common import common_source, log_interp, new_figure, printed_figure, save  # noqa: E402
from spancal.measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SPAN_HZ = (100.0, 1e6)
LIMIT_DB = 45.0
LIMIT_HZ = 1e4
AGREE_DB = 0.01


def load_corner(folder):
    """Frequency and rejection of one run, checked against the figure that the run printed."""
    wave = read_wrdata(os.path.join(folder, "psrr.txt"), ["rejection"])
    freq, rejection = wave["time"], wave["rejection"]
    if freq[0] > SPAN_HZ[0] * 1.001 or freq[-1] < SPAN_HZ[1] * 0.999:
        raise ValueError(f"{folder}: the sweep covers {freq[0]:g} to {freq[-1]:g} Hz")
    at_limit = log_interp(freq, rejection, LIMIT_HZ)
    printed = printed_figure(os.path.join(folder, "run.log"), "psrr_10k_db")
    if abs(at_limit - printed) > AGREE_DB:
        raise ValueError(f"{folder}: psrr.txt gives {at_limit:.3f} dB at 10 kHz, the run printed {printed:.3f} dB")
    return freq, rejection, at_limit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="the psrr bench's folder of a signoff sim, holding one folder for each corner")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()

    # read every corner
    folders = [os.path.join(args.bench, corner) for corner in args.corners]
    try:
        curves = [load_corner(folder) for folder in folders]
        source = common_source([os.path.join(folder, "cells.spice") for folder in folders])
    except ValueError as error:
        sys.exit(f"plot_psrr: {error}")
    for corner, (_, _, at_limit) in zip(args.corners, curves):
        print(f"plot_psrr: {corner}, {at_limit:.2f} dB at 10 kHz", flush=True)

    # draw the curves and the limit
    figure, (axis,) = new_figure()
    for corner, (freq, rejection, at_limit) in zip(args.corners, curves):
        axis.semilogx(freq, rejection, lw=1.2, label=f"{corner} ({at_limit:.1f} dB at 10 kHz)")
    axis.plot([LIMIT_HZ], [LIMIT_DB], "kv", ms=7, label="limit, at least 45 dB at 10 kHz")
    axis.set_xlim(*SPAN_HZ)
    top = max(float(np.max(rejection)) for _, rejection, _ in curves)
    axis.set_ylim(0, 10 * np.ceil(top / 10 + 0.5))
    axis.grid(True, which="both", lw=0.3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR, vdd to VREF (dB)")
    axis.set_title(f"Supply rejection, signoff sim psrr, {source}", fontsize=10)
    axis.legend(fontsize=8, loc="lower left")
    save(figure, args.png, "plot_psrr")


if __name__ == "__main__":
    main()
