#!/usr/bin/env python3
"""Transient calibration of mismatch samples"""
import argparse
import contextlib
import io
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import calibrate_post  # noqa: E402
import dcsearch  # noqa: E402
from spancal.measure import figure_line  # noqa: E402
from spancal.netlist import PFET, input_device, read_subckts  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "calibrate.sp")
ANALOG = os.path.join(ROOT, "spice", "ref_analog.sp")

# The transient may end one code away from the DC search only where the DC
# search made a decision within this many codes of its threshold.
NEAR_DECISION = 0.25

# ngspice draws the kit's mismatch device by device in the order in which it
# expands them, so the transient deck places the IP and its load first, in
# the same lines as the DC search decks, and every device that comes after
# them (the logic's buffers) draws from what is left. The draws also depend
# on the settings of signoff's .spiceinit (ngbehavior=hsa), so a deck rerun by
# hand outside signoff gets another die than the logs beside it.
DUT_LINES = ("xdut ", "xcload ")

# lines of the calibrate bench that the DC search's own lines replace
BENCH_DROPS = (".include $ROOT/spice/ref_analog.sp", "* the IP and its load", ".param cload", ".param cside",
               "xdut ", "xcload ")

SUMMARY_FIGURES = ("dc_code", "tran_code", "dc_margin_codes", "dc_vref_mv", "vref_v", "done_us", "vref_motion_mv",
                   "die_devices", "code_match")


def read_figures(text):
    """Return the 'name = number' lines of a log as a dict; a garbled number fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"garbled figure line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {match.group(1)} is {match.group(2)}")
        found[match.group(1)] = value
    return found


def dut_lines():
    """The DC search decks' instance lines of the IP and its load, in their order."""
    lines = [line for line in dcsearch.DUT.splitlines() if line.startswith(DUT_LINES)]
    if [line.split()[0] for line in lines] != [prefix.strip() for prefix in DUT_LINES]:
        raise ValueError("the DC search deck does not hold one xdut and one xcload line")
    return lines


def bench_stimulus(text, root=ROOT):
    """The calibrate bench's sources, logic and control, without its title, IP and load."""
    lines = text.splitlines()[1:]
    kept = []
    dropped = {prefix: 0 for prefix in BENCH_DROPS}
    for line in lines:
        prefix = next((prefix for prefix in BENCH_DROPS if line.startswith(prefix)), None)
        if prefix is None:
            kept.append(line.replace("$ROOT", root))
        else:
            dropped[prefix] += 1
    missing = [prefix for prefix, count in dropped.items() if count != 1]
    if missing:
        raise ValueError(f"the calibrate bench does not hold exactly one of {missing}")
    body = "\n".join(kept)
    if body.count(".control") != 1 or body.count("set num_threads=1") != 1:
        raise ValueError("the calibrate bench has no single control block that sets one thread")
    return body


def die_devices(netlist_text, analog_text):
    """Paths of the MOS devices whose threshold shift both decks print.

    These are the first and last MOS of every leaf, in the order of ref_analog,
    and every finger of op-amp input device MP1.
    """
    leaves = read_subckts(analog_text).get("ref_analog")
    if not leaves:
        raise ValueError("no subcircuit ref_analog")
    cells = read_subckts(netlist_text)
    paths = []
    for instance, _, cell in leaves:
        if cell not in cells:
            raise ValueError(f"netlist: no subcircuit {cell}")
        mos = [(name, model) for name, _, model in cells[cell] if re.match(r"sky130_fd_pr__[np]fet", model)]
        if not mos:
            raise ValueError(f"netlist: {cell} holds no MOS")
        for name, model in (mos[0], mos[-1]):
            paths.append(f"@m.xdut.{instance}.{name}.m{model}[delvto]")
    paths += [f"@m.xdut.xcore.{device}.m{PFET}[delvto]" for device in input_device(netlist_text)]
    return paths


def print_lines(devices):
    """Control lines that echo each device's threshold shift as 'delvto INDEX VALUE'."""
    lines = []
    for index, device in enumerate(devices):
        lines.append(f"let shift{index} = {device}")
        lines.append(f'echo "delvto {index} $&shift{index}"')
    return "\n".join(lines) + "\n"


def read_shifts(log, count):
    """Return the threshold shifts echoed in a log, in device order."""
    shifts = {}
    for line in log.splitlines():
        if not line.startswith("delvto "):
            continue
        fields = line.split()
        try:
            shifts[int(fields[1])] = float(fields[2])
        except (IndexError, ValueError):
            raise ValueError(f"garbled line '{line}'") from None
    if sorted(shifts) != list(range(count)):
        raise ValueError(f"{len(shifts)} threshold shifts in the log, expected {count}")
    return [shifts[index] for index in range(count)]


def same_die(dc_shifts, tran_shifts):
    """True when both decks drew every printed device alike, and the draws are not all zero."""
    if len(dc_shifts) != len(tran_shifts) or not dc_shifts:
        return False
    if not any(dc_shifts):
        return False
    return all(math.isclose(a, b, rel_tol=1e-5, abs_tol=1e-12) for a, b in zip(dc_shifts, tran_shifts))


def decision_margin(trials, threshold, step):
    """Code and distance in codes of the DC search's closest decision from its threshold.

    trials are the search's (bit, VREF in state 0, VREF in state 1), threshold
    the level at VREF that state 1 minus state 0 must pass to keep a bit, and
    step the trim step at VREF. The difference between the states moves by
    two steps a code.
    """
    if step <= 0:
        raise ValueError("the trim step must be positive")
    if not trials:
        raise ValueError("the search has no trials")
    margins = [abs(state1 - state0 - threshold) / (2 * step) for _, state0, state1 in trials]
    return dcsearch.replay(trials, threshold), min(margins)


def codes_match(dc_code, tran_code, margin):
    """Same code, or one code apart where the DC search decided within NEAR_DECISION of its threshold."""
    difference = abs(int(tran_code) - int(dc_code))
    return difference == 0 or (difference == 1 and margin < NEAR_DECISION)


def dc_search(folder, vdd):
    """Run the mismatch bench's DC search and return its figures and its closest decision."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        dcsearch.mismatch(folder, vdd)
    print(out.getvalue(), end="", flush=True)
    figures = read_figures(out.getvalue())
    for name in ("code", "threshold_at_vref_mv", "vref_cal_mv", "trim_step_mv"):
        if name not in figures:
            raise ValueError(f"the DC search printed no {name}")
    with open(os.path.join(folder, "mismatch_search.log")) as handle:
        trials = dcsearch.parse_trials(handle.read())
    step = figures["trim_step_mv"] * 1e-3
    code, margin = decision_margin(trials, figures["threshold_at_vref_mv"] * 1e-3, step)
    if code != int(figures["code"]):
        raise ValueError(f"the DC search's trials give code {code}, the DC search printed {int(figures['code'])}")
    return figures, margin


def main_sample():
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "transient_calibration"))
    os.makedirs(folder, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    paths = dcsearch.paths()
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as netlist, open(ANALOG) as analog:
            devices = die_devices(netlist.read(), analog.read())
        with open(BENCH) as handle:
            stimulus = bench_stimulus(handle.read())

        # the DC search of the mismatch bench
        dc, margin = dc_search(folder, vdd)

        # the same deck as the DC search's up to its control block, printing the draws
        text = ("Mismatch draws of the DC search\n"
                + dcsearch.DUT.format(**dcsearch.paths(**dcsearch.mismatch_sources(vdd)))
                + ".control\nset num_threads=1\n" + print_lines(devices) + "op\n.endc\n.end\n")
        dc_shifts = read_shifts(dcsearch.run_deck(folder, "dc_draws", text), len(devices))

        # the calibrate bench with the IP placed first
        text = ("Transient calibration of one mismatch sample\n"
                f".include {paths['header']}\n.include {paths['netlist']}\n.include {ANALOG}\n"
                + "\n".join(dut_lines()) + "\n"
                + stimulus.replace("set num_threads=1\n", "set num_threads=1\n" + print_lines(devices), 1) + "\n")
        tran_shifts = read_shifts(dcsearch.run_deck(folder, "calibration", text), len(devices))
        if not same_die(dc_shifts, tran_shifts):
            raise ValueError("the transient deck drew another die than the DC search")
        figures = calibrate_post.calibration_figures(calibrate_post.read_waves(folder))
    except (ValueError, OSError, KeyError) as error:
        raise SystemExit(f"transient_calibration: {error}") from None

    match = codes_match(dc["code"], figures["code"], margin)
    print(f"transient_calibration: DC code {int(dc['code']):05b}, transient code {figures['code']:05b}, "
          f"closest DC decision {margin:.3f} codes from its threshold, {len(devices)} devices drawn alike",
          flush=True)
    print(figure_line("dc_code", dc["code"]))
    print(figure_line("tran_code", figures["code"]))
    print(figure_line("code_match", int(match)))
    print(figure_line("dc_margin_codes", margin))
    print(figure_line("dc_vref_mv", dc["vref_cal_mv"]))
    print(figure_line("vref_v", figures["vref_v"]))
    print(figure_line("done_us", figures["done_us"]))
    print(figure_line("settle_us", figures["settle_us"]))
    print(figure_line("vref_motion_mv", figures["vref_motion_mv"]))
    print(figure_line("die_devices", len(devices)))


def summary(folder, samples):
    """Return the record's table lines and the number of samples that failed or disagree."""
    lines = ["| sample | DC code | transient code | closest DC decision (codes) | VREF, DC (V) | VREF (V) | done (us) "
             "| motion (mV) | devices drawn alike | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    bad = 0
    for sample in range(1, samples + 1):
        path = os.path.join(folder, f"tt_sample_{sample}", "command.log")
        try:
            with open(path) as handle:
                figures = read_figures(handle.read())
            missing = [name for name in SUMMARY_FIGURES if name not in figures]
            if missing:
                raise ValueError("missing " + ", ".join(missing))
        except (OSError, ValueError) as error:
            lines.append(f"| {sample} | failed: {error} | | | | | | | | fail |")
            bad += 1
            continue
        match = codes_match(figures["dc_code"], figures["tran_code"], figures["dc_margin_codes"])
        if figures["dc_code"] == figures["tran_code"]:
            verdict = "same code"
        elif match:
            verdict = "one code apart, DC decision near its threshold"
        else:
            verdict = "disagree"
        bad += not match or not figures["code_match"]
        lines.append(f"| {sample} | {int(figures['dc_code']):05b} | {int(figures['tran_code']):05b} "
                     f"| {figures['dc_margin_codes']:.3f} | {figures['dc_vref_mv'] * 1e-3:.5f} | {figures['vref_v']:.5f} "
                     f"| {figures['done_us']:.2f} "
                     f"| {figures['vref_motion_mv']:.3f} | {int(figures['die_devices'])} | {verdict} |")
    return lines, bad


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--summary", metavar="FOLDER", help="tabulate the samples under FOLDER instead of running one")
    parser.add_argument("--samples", type=int, default=5)
    args = parser.parse_args()
    if not args.summary:
        main_sample()
        return
    lines, bad = summary(args.summary, args.samples)
    print("\n".join(lines))
    if bad:
        raise SystemExit(f"transient_calibration: {bad} of {args.samples} samples failed or disagree")
    print(f"transient_calibration: {args.samples} samples, every transient code matches its DC search")


if __name__ == "__main__":
    main()
