#!/usr/bin/env python3
"""Temperature sweep without the curvature branch"""
import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dcsearch  # noqa: E402
from spancal.measure import box_tc_ppm, read_wrdata, tilt_ppm  # noqa: E402
from spancal.netlist import resistor_chain  # noqa: E402

R4_UNITS = 5
R4_CHAINS = (("va", "vc"), ("vb", "vc"))
R1_UNITS = 5
R1_CHAIN = ("vb", "ve2")
OPEN_OHMS = 1e15
REPEAT_TOLERANCE = 2e-6

# R1 is scaled until the end-to-end slope without R4 is under this, in at most this many steps
FLAT_TILT = 0.2
REBALANCE_STEPS = 6
FIRST_SCALES = (1.0, 0.9)


def open_lines(netlist):
    """Alter lines that raise every segment of R4A and R4B to OPEN_OHMS."""
    lines = []
    for start, end in R4_CHAINS:
        segments = resistor_chain(netlist, start, end)
        if len(segments) != R4_UNITS:
            raise ValueError(f"the chain from {start} to {end} has {len(segments)} segments, not {R4_UNITS}")
        for segment in segments:
            for part in ("rhead", "rbody"):
                lines.append(f"alter @r.xdut.xcore.{segment}.{part}[resistance] = {OPEN_OHMS:g}")
    return "\n".join(lines) + "\n"


def scale_lines(netlist, factor):
    """Alter lines that multiply every segment of R1, body and head, by factor."""
    segments = resistor_chain(netlist, *R1_CHAIN)
    if len(segments) != R1_UNITS:
        raise ValueError(f"R1 has {len(segments)} segments, not {R1_UNITS}")
    lines = []
    for segment in segments:
        for part in ("rhead", "rbody"):
            device = f"@r.xdut.xcore.{segment}.{part}[resistance]"
            lines += [f"let scaled = {device} * {factor:.9g}", f"alter {device} = $&scaled"]
    return "\n".join(lines) + "\n"


def next_scale(scales, tilts):
    """Secant step of the R1 scale towards zero tilt, from the last two tries."""
    (s0, s1), (t0, t1) = scales[-2:], tilts[-2:]
    if t1 == t0:
        raise ValueError("the tilt did not move with R1")
    return s1 - t1 * (s1 - s0) / (t1 - t0)


def rebalance(out, vdd, netlist, opened):
    """Scale R1 without R4 until the first-order slope is gone, each time with a new search."""
    scales, tilts = [], []
    scale = FIRST_SCALES[0]
    for step in range(REBALANCE_STEPS):
        shift = opened + scale_lines(netlist, scale)
        code, held = dcsearch.own_search(out, f"search_rebalanced_{step}", vdd, shift)
        temps, vref = dcsearch.held_sweep(out, f"sweep_rebalanced_{step}", vdd, code, shift, expect=held)
        tilt = tilt_ppm(temps, vref)
        print(f"record_curvature: R1 x {scale:.4f}, code {code:05b}, VREF at 27 C {held:.5f} V, "
              f"tilt {tilt:+.2f} ppm/C, TC {box_tc_ppm(temps, vref):.2f} ppm/C", flush=True)
        scales.append(scale)
        tilts.append(tilt)
        if abs(tilt) < FLAT_TILT:
            return scale, code, temps, vref
        scale = FIRST_SCALES[1] if step == 0 else next_scale(scales, tilts)
    raise ValueError(f"R1 found no flat slope in {REBALANCE_STEPS} steps, tilts {tilts}")


def header_vdd(text):
    """The supply that a run's header sets with '.param vdd='."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"the header sets vdd {len(found)} times, not once")
    vdd = float(found[0])
    if not 1.0 < vdd < 2.5:
        raise ValueError(f"the header's vdd of {vdd} V is not a supply of this IP")
    return vdd


def printed_code(log):
    """The matched code that the tempco bench printed as 'code = N'."""
    found = re.findall(r"^code = (\S+)$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"the tempco log prints a code {len(found)} times, not once")
    code = float(found[0])
    if code != int(code) or not 0 <= code < dcsearch.CODES:
        raise ValueError(f"the tempco log prints code {found[0]}")
    return int(code)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the tempco bench's run folder (spec/tempco/CORNER) of a signoff sim")
    parser.add_argument("spice_init", help="the folder holding that run's .spiceinit")
    parser.add_argument("out", help="folder for the decks and sweeps without R4")
    args = parser.parse_args()

    # take the run's header, netlist and ngspice settings
    header = os.path.abspath(os.path.join(args.run, "header.spice"))
    netlist = os.path.abspath(os.path.join(args.run, "cells.spice"))
    init = os.path.abspath(args.spice_init)
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        sys.exit(f"record_curvature: no .spiceinit in {init}")
    try:
        with open(header) as handle:
            vdd = header_vdd(handle.read())
        with open(netlist) as handle:
            netlist_text = handle.read()
        opened = open_lines(netlist_text)
        with open(os.path.join(args.run, "command.log")) as handle:
            matched_code = printed_code(handle.read())
        matched = read_wrdata(os.path.join(args.run, "sweep_matched.txt"), ["vref"])
    except (OSError, ValueError) as error:
        sys.exit(f"record_curvature: {error}")
    os.environ.update({"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                       "SPICE_USERINIT_DIR": init, "OMP_NUM_THREADS": "1"})
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    print(f"record_curvature: {args.run} at {vdd} V, matched code {matched_code:05b}", flush=True)

    # repeat the bench's sweep, to show that these decks simulate what it did
    temps, vref = dcsearch.held_sweep(out, "sweep_repeat", vdd, matched_code)
    if temps.size != matched["time"].size or np.max(np.abs(temps - matched["time"])) > 1e-9:
        sys.exit("record_curvature: the repeated sweep has other temperatures than the bench's")
    moved = float(np.max(np.abs(vref - matched["vref"])))
    if moved > REPEAT_TOLERANCE:
        sys.exit(f"record_curvature: the repeated sweep is {moved * 1e6:.1f} uV from the bench's")
    print(f"record_curvature: repeated sweep within {moved * 1e6:.2f} uV of the bench's", flush=True)

    # search and sweep with R4A and R4B open
    table, _ = dcsearch.code_table(out, "table_open", vdd, opened, temp=dcsearch.SEARCH_TEMP)
    code = dcsearch.search(table)
    temps, vref = dcsearch.held_sweep(out, "sweep_open", vdd, code, opened)
    with_r4 = box_tc_ppm(matched["time"], matched["vref"])
    without_r4 = box_tc_ppm(temps, vref)
    print(f"record_curvature: with R4, code {matched_code:05b}, TC {with_r4:.2f} ppm/C", flush=True)
    print(f"record_curvature: without R4, code {code:05b}, VREF at 27 C {table[2, code]:.5f} V, "
          f"TC {without_r4:.2f} ppm/C", flush=True)

    # the same core without R4, R1 scaled back to its best first-order balance
    try:
        scale, balanced_code, temps, vref = rebalance(out, vdd, netlist_text, opened)
    except ValueError as error:
        sys.exit(f"record_curvature: {error}")
    balanced = box_tc_ppm(temps, vref)
    with open(os.path.join(out, "sweep_rebalanced.txt"), "w") as handle:
        for temp, value in zip(temps, vref):
            handle.write(f"{temp:.6e} {value:.9e}\n")
    print(f"record_curvature: without R4 and R1 x {scale:.4f}, code {balanced_code:05b}, "
          f"TC {balanced:.2f} ppm/C", flush=True)
    with open(os.path.join(out, "summary.txt"), "w") as handle:
        handle.write(f"with_r4 code={matched_code} tc_ppm={with_r4:.4f}\n")
        handle.write(f"without_r4 code={code} tc_ppm={without_r4:.4f}\n")
        handle.write(f"rebalanced r1_scale={scale:.5f} code={balanced_code} tc_ppm={balanced:.4f}\n")


if __name__ == "__main__":
    main()
