#!/usr/bin/env python3
"""VREF against temperature, with and without R4"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from plot_common import common_source, new_figure, printed_figure, save  # noqa: E402
from spancal.measure import box_tc_ppm, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SPAN_C = (-40.0, 100.0)
AGREE_PPM = 0.01


def bench_folder(record, corner):
    return os.path.join(record, corner, "signoff", "spec", "tempco", corner)


def load_sweep(path):
    """Temperature, VREF and box TC of one sweep, which must span -40 to 100 C."""
    wave = read_wrdata(path, ["vref"])
    temps, vref = wave["time"], wave["vref"]
    if temps.min() > SPAN_C[0] or temps.max() < SPAN_C[1]:
        raise ValueError(f"{path}: the sweep covers {temps.min():g} to {temps.max():g} C")
    return temps, vref, box_tc_ppm(temps, vref)


def load_corner(record, corner):
    """Both sweeps of one corner, the bench's checked against the TC that it printed."""
    bench = bench_folder(record, corner)
    with_r4 = load_sweep(os.path.join(bench, "sweep_matched.txt"))
    printed = printed_figure(os.path.join(bench, "command.log"), "tc_matched_ppm")
    if abs(with_r4[2] - printed) > AGREE_PPM:
        raise ValueError(f"{bench}: sweep_matched.txt gives {with_r4[2]:.3f} ppm/C, the bench printed {printed:.3f}")
    without_r4 = load_sweep(os.path.join(record, corner, "open_r4", "sweep_open.txt"))
    rebalanced = load_sweep(os.path.join(record, corner, "open_r4", "sweep_rebalanced.txt"))
    return with_r4, without_r4, rebalanced


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="the folder that records/run_curvature.sh writes")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()

    # read both sweeps at every corner
    try:
        curves = {corner: load_corner(args.record, corner) for corner in args.corners}
        source = common_source([os.path.join(bench_folder(args.record, corner), "cells.spice")
                                for corner in args.corners])
    except ValueError as error:
        sys.exit(f"plot_curvature: {error}")
    for corner, (with_r4, without_r4, rebalanced) in curves.items():
        print(f"plot_curvature: {corner}, box TC {with_r4[2]:.2f} ppm/C with R4, "
              f"{without_r4[2]:.2f} ppm/C with R4 open, {rebalanced[2]:.2f} ppm/C without R4 rebalanced", flush=True)

    # draw each variant in its own panel, because their spans differ
    figure, (top, bottom) = new_figure(rows=2)
    for corner, (with_r4, without_r4, rebalanced) in curves.items():
        line, = top.plot(with_r4[0], with_r4[1] * 1e3, lw=1.2, label=f"{corner}, {with_r4[2]:.1f} ppm/C")
        bottom.plot(rebalanced[0], rebalanced[1] * 1e3, lw=1.2, color=line.get_color(),
                    label=f"{corner}, {rebalanced[2]:.1f} ppm/C")
    top.set_title("with R4 (design), matched devices", fontsize=9, loc="left")
    bottom.set_title("without R4, R1 scaled to the best first-order balance, code searched again",
                     fontsize=9, loc="left")
    for axis in (top, bottom):
        axis.set_ylabel("VREF (mV)")
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5), title="box TC", title_fontsize=7)
    bottom.set_xlim(*SPAN_C)
    bottom.set_xlabel("temperature (C)")
    figure.suptitle(f"VREF against temperature, code held from 27 C, run_curvature record, {source}", fontsize=9)
    save(figure, args.png, "plot_curvature")


if __name__ == "__main__":
    main()
