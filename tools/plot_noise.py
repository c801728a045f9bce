#!/usr/bin/env python3
"""Output noise plot"""
import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from plot_common import common_source, log_interp, new_figure, printed_figure, save  # noqa: E402
from spancal.measure import read_wrdata  # noqa: E402

SPAN_HZ = (100.0, 1e6)
LIMIT_UV = 1.0
LIMIT_HZ = 1e4
AGREE = 1e-3


def run_label(folder):
    """Corner and temperature of one run, from its folder name and its header."""
    corner = os.path.basename(os.path.normpath(folder)).split("_temp_")[0]
    try:
        with open(os.path.join(folder, "header.spice")) as handle:
            found = re.findall(r"^\.temp\s+(\S+)\s*$", handle.read(), re.M | re.I)
    except OSError as error:
        raise ValueError(f"{folder}: no header ({error.strerror})") from None
    if len(found) != 1:
        raise ValueError(f"{folder}: the header sets the temperature {len(found)} times, not once")
    return f"{corner}, {float(found[0]):g} C"


def load_run(folder):
    """Frequency and density in uV/rtHz of one run, checked against the figure that it printed."""
    wave = read_wrdata(os.path.join(folder, "noise_spectrum.txt"), ["onoise_spectrum"])
    freq, density = wave["time"], wave["onoise_spectrum"] * 1e6
    if freq[0] > SPAN_HZ[0] * 1.001 or freq[-1] < SPAN_HZ[1] * 0.999:
        raise ValueError(f"{folder}: the sweep covers {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(density <= 0):
        raise ValueError(f"{folder}: the density is not positive everywhere")

    # interpolate the power in log frequency, as the bench does
    at_limit = math.sqrt(log_interp(freq, density ** 2, LIMIT_HZ))
    printed = printed_figure(os.path.join(folder, "command.log"), "vn_10k_uv")
    if abs(at_limit - printed) > AGREE * printed:
        raise ValueError(f"{folder}: the spectrum gives {at_limit:.4f} uV/rtHz at 10 kHz, "
                         f"the run printed {printed:.4f}")
    return freq, density, at_limit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="noise bench run folders of a signoff sim (CORNER_temp_T)")
    parser.add_argument("--png", required=True)
    args = parser.parse_args()

    # read every run
    try:
        curves = [(run_label(folder), *load_run(folder)) for folder in args.runs]
        source = common_source([os.path.join(folder, "cells.spice") for folder in args.runs])
    except ValueError as error:
        sys.exit(f"plot_noise: {error}")
    for label, _, _, at_limit in curves:
        print(f"plot_noise: {label}, {at_limit:.3f} uV/rtHz at 10 kHz", flush=True)

    # draw the densities and the limit
    figure, (axis,) = new_figure()
    for label, freq, density, at_limit in curves:
        axis.loglog(freq, density, lw=1.2, label=f"{label} ({at_limit:.2f} uV/rtHz at 10 kHz)")
    axis.plot([LIMIT_HZ], [LIMIT_UV], "kv", ms=7, label="limit, at most 1 uV/rtHz at 10 kHz")
    axis.set_xlim(*SPAN_HZ)
    axis.grid(True, which="both", lw=0.3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (uV/rtHz)")
    axis.set_title(f"VREF noise, signoff sim noise, {source}", fontsize=10)
    axis.legend(fontsize=8, loc="lower left")
    save(figure, args.png, "plot_noise")


if __name__ == "__main__":
    main()
