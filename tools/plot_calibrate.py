#!/usr/bin/env python3
"""Power-up plot"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spancal.measure import read_wrdata  # noqa: E402

BITS = ["code4", "code3", "code2", "code1", "code0"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="calibrate.txt from the calibrate bench")
    parser.add_argument("png")
    args = parser.parse_args()

    wave = read_wrdata(args.waves, ["vref", "done"] + BITS + ["half"])
    time = wave["time"] * 1e6
    high = 0.5 * max(wave["done"].max(), 1e-3)
    code = sum((wave[name] > high).astype(int) << (4 - index) for index, name in enumerate(BITS))

    # VREF above, trial code below
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), height_ratios=[2, 1])
    top.plot(time, wave["vref"] * 1e3, lw=0.8)
    top.axhspan(594, 606, color="0.9", label="vref_typical window")
    top.set_ylim(0, 700)
    top.set_ylabel("VREF (mV)")
    top.legend(loc="lower right", fontsize=8)
    bottom.step(time, code, where="post", lw=0.8, label="code")
    bottom.plot(time, wave["done"] / wave["done"].max() * 31, lw=0.8, label="done")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    figure.savefig(args.png, dpi=80)
    print(f"plot_calibrate: wrote {args.png}")


if __name__ == "__main__":
    main()
