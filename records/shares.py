#!/usr/bin/env python3
"""Drift and level shares of each device group"""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "records"))
from spancal.kit import kit_folder, mim_sigma, mos_sigma, pnp_sigmas, read_globals, resistor_sigmas, subckt_text  # noqa: E402
from spancal.measure import balance, box_tc_ppm, figure_line, read_wrdata, rss, tilt_ppm  # noqa: E402
from spancal.netlist import RESISTOR, core_paths, read_instances, schematic_devices  # noqa: E402
from dcsearch import (DUT, INJECT, SAMPLE, STROBE, SWAP, comparator_control, comparator_figures,  # noqa: E402
                      paths, run_deck, search, set_code, track_source)
from offset_shares import parse_points, points  # noqa: E402

CODES = 32
SEARCH_TEMP = 27
SWEEP = "dc temp -40 100 10"
PNP_MODEL = "sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model"
DRAWS = 20000
SEED = 1

# leaves of ref_analog and the path of each inside the decks
LEAVES = {"ref_trimdac": "xdut.xtrim", "ref_startup": "xdut.xstart",
          "ref_hold": "xdut.xhold", "ref_comparator": "xdut.xcmp"}

# groups, matched in order against the device's path
GROUPS = [
    ("opamp_pair", r"^xa\.xmp\d$"),
    ("opamp_load", r"^xa\.x(mn|rn)\d$"),
    ("opamp_sources", r"^xa\.xrs\d$"),
    ("opamp_tail", r"^xa\.x(mt|mb\d|rb\d)$"),
    ("opamp_second", r"^xa\.x(m2|r2d|rz|rx)$"),
    ("swap_switches", r"^xa\.x(msi|msl|mso|mis)\d$"),
    ("ab_mirror", r"^x(ma|mb)(_\d)?$"),
    ("out_mirror", r"^xmo(_\d)?$"),
    ("master_and_c", r"^x(mm|mc)(_\d)?$"),
    ("out_filter", r"^x(co|ro)$"),
    ("q1", r"^xq1$"),
    ("q2", r"^xq2$"),
    ("q3", r"^xq3$"),
    ("r1", r"^xr1$"),
    ("r2", r"^xr2(aa|ba|ab|bb)$"),
    ("r3", r"^xr3$"),
    ("r4", r"^xr4[ab]$"),
    ("trim_dac", r"^xtrim\."),
    ("startup", r"^xstart\."),
    ("comparator", r"^xcmp\."),
    ("hold_pair", r"^xhold\."),
]


def group_of(name):
    for group, pattern in GROUPS:
        if re.match(pattern, name):
            return group
    raise SystemExit(f"shares: {name} belongs to no group")


class Shift:
    """One mismatch parameter of one device, moved by one sigma in every piece of it."""

    def __init__(self, name, parameter, sigma, lines_on, lines_off, transient=False):
        self.name = name
        self.parameter = parameter
        self.sigma = sigma
        self.lines_on = lines_on
        self.lines_off = lines_off
        self.transient = transient
        self.label = re.sub(r"\W", "_", f"{name}_{parameter}")
        self.group = group_of(name)


def scale_lines(device, factor):
    """Multiply one device parameter, and the lines that put it back."""
    return ([f"let moved = {device} * {1 + factor:.12g}", f"alter {device} = $&moved"],
            [f"let moved = {device} / {1 + factor:.12g}", f"alter {device} = $&moved"])


def add_lines(device, amount):
    return ([f"let moved = {device} + {amount:.9g}", f"alter {device} = $&moved"],
            [f"let moved = {device} - {amount:.9g}", f"alter {device} = $&moved"])


def model_lines(model, parameter, factor):
    """Multiply one parameter of an instance's own model, and the lines that put it back."""
    value = f"@{model}[{parameter}]"
    return ([f"let moved = {value} * {1 + factor:.12g}", f"altermod {model} {parameter} = $&moved"],
            [f"let moved = {value} / {1 + factor:.12g}", f"altermod {model} {parameter} = $&moved"])


def mos_shift(name, prefix, fingers, model, width, length, bodies, constants, transient=False):
    sigma = mos_sigma(bodies(model), constants, width, length)
    on, off = [], []
    for finger in fingers:
        lines = add_lines(f"@m.{prefix}.{finger}.m{model}[delvto]", sigma)
        on += lines[0]
        off += lines[1]
    return Shift(name, "vth", sigma, on, off, transient)


def resistor_shifts(name, prefix, units, width, length, bodies, constants):
    """Body and head of a chain, each unit moved by sigma / sqrt(units)."""
    sigmas = resistor_sigmas(bodies(RESISTOR), constants, width, length)
    shifts = []
    for part in ("rbody", "rhead"):
        share = sigmas[part] / math.sqrt(len(units))
        on, off = [], []
        for unit in units:
            lines = scale_lines(f"@r.{prefix}.{unit}.{part}[resistance]", share)
            on += lines[0]
            off += lines[1]
        shifts.append(Shift(name, part[1:], sigmas[part], on, off))
    return shifts


def pnp_shifts(name, prefix, instances, bodies, constants):
    """Saturation current (with XTI, as the kit scales both) and beta, over sqrt(n) instances."""
    sigmas = pnp_sigmas(bodies("sky130_fd_pr__pnp_05v5_w3p40l3p40"), constants)
    shifts = []
    for parameter, moves in (("is", (("is", 1), ("xti", 1))), ("bf", (("bf", 1), ("ise", -1), ("vaf", -1)))):
        share = sigmas[parameter] / math.sqrt(len(instances))
        on, off = [], []
        for instance in instances:
            model = f"{prefix}.{instance}:{PNP_MODEL}"
            for item, sign in moves:
                lines = model_lines(model, item, sign * share)
                on += lines[0]
                off += lines[1]
        shifts.append(Shift(name, parameter, sigmas[parameter], on, off))
    return shifts


def collect_shifts(text, schematic):
    """Every mismatch parameter of the core and the leaves, with its kit sigma."""
    kit = kit_folder()
    constants = read_globals(os.path.join(kit, "models_global.spice"))
    cache = {}

    def bodies(model):
        if model not in cache:
            source = ("models_resistors.spice" if "res_" in model else
                      "models_bjt.spice" if "pnp" in model else
                      "models_capacitors.spice" if "cap_" in model else "models_fet.spice")
            cache[model] = subckt_text(os.path.join(kit, source), model)
        return cache[model]

    shifts, skipped = [], []
    found = core_paths(text, schematic)
    for name, model, nets, params, members in schematic_devices(schematic):
        prefix = "xdut.xcore"
        if "fet" in model:
            shifts.append(mos_shift(name, prefix, found[name], model, params["w"], params["l"], bodies, constants))
        elif model == RESISTOR:
            shifts += resistor_shifts(name, prefix, found[name], params["w"], params["l"], bodies, constants)
        elif "pnp" in model:
            shifts += pnp_shifts(name, prefix, found[name], bodies, constants)
        else:
            skipped.append((name, "a capacitor carries no DC current"))

    # the leaves, as schematics
    instances = read_instances(text)
    for cell, prefix in LEAVES.items():
        transient = cell in ("ref_hold", "ref_comparator")
        if cell not in instances:
            raise SystemExit(f"shares: no subcircuit {cell} in the netlist")
        for instance, nets, model, params in instances[cell]:
            name = f"{prefix[5:]}.{instance}"
            if "fet" in model:
                shifts.append(mos_shift(name, prefix, [instance], model, params["w"], params["l"],
                                        bodies, constants, transient))
            elif model == RESISTOR:
                for shift in resistor_shifts(name, prefix, [instance], params["w"], params["l"], bodies, constants):
                    shift.transient = transient
                    shifts.append(shift)
            elif model.startswith("sky130_fd_pr__cap_mim"):
                sigma = mim_sigma(bodies(model), constants, params["w"], params["l"])
                on, off = scale_lines(f"@c.{prefix}.{instance}.c1[capacitance]", sigma)
                shifts.append(Shift(name, "area", sigma, on, off, transient))
            else:
                skipped.append((name, f"no mismatch parameter for {model}"))
    return shifts, skipped


def near_codes(centre):
    low = min(max(int(math.floor(centre)), 0), CODES - 2)
    return [low, low + 1]


def base_run(folder, vdd):
    """Balance, code and sweeps of the matched circuit."""
    control = [".control", "set num_threads=1", f"option temp={SEARCH_TEMP}", "alter vhalf dc = 0"]
    control += points("base", range(CODES), vdd)
    control += ["alter vswap dc = 0", ".endc", ".end", ""]
    table = parse_points(run_deck(folder, "base_table", "Share base table\n" + DUT.format(**paths()) + "\n".join(control)))
    table = table.get("base", {})
    if len(table) != 2 * CODES:
        raise SystemExit("shares: the base table has missing points")
    vref = np.array([[table[state, code][0] for code in range(CODES)] for state in (0, 1)])
    code = search(np.vstack([vref, vref[:1]]))
    centre = balance(vref[0], vref[1], range(CODES))
    near = near_codes(centre)
    centre = balance(vref[0, near], vref[1, near], near)
    slope = float(np.polyfit(near, vref[1, near] - vref[0, near], 1)[0])

    # sweeps at the search's code and the next, half cell on
    control = [".control", "set num_threads=1", "alter vswap dc = 0", f"alter vhalf dc = {vdd}"]
    for label, at in (("base_code", code), ("base_next", code + 1)):
        control += [set_code(min(at, CODES - 1), vdd), SWEEP, f"wrdata {label}.txt v(vref)"]
    control += [".endc", ".end", ""]
    run_deck(folder, "base_sweeps", "Share base sweeps\n" + DUT.format(**paths()) + "\n".join(control))
    sweep = read_wrdata(os.path.join(folder, "base_code.txt"), ["vref"])
    following = read_wrdata(os.path.join(folder, "base_next.txt"), ["vref"])
    if code == CODES - 1:
        raise SystemExit("shares: the matched search ends at the top code")
    return {"code": code, "centre": centre, "near": near, "slope": slope, "temps": sweep["time"],
            "vref": sweep["vref"], "step": following["vref"] - sweep["vref"]}


def dc_deck(folder, name, shifts, base, vdd):
    """One deck that moves each shift in turn, finds the balance and sweeps with the code held."""
    near = base["near"]
    control = [".control", "set num_threads=1"]
    for shift in shifts:
        control += [f"* {shift.label}"] + shift.lines_on
        control += [f"option temp={SEARCH_TEMP}", "alter vhalf dc = 0"] + points(shift.label, near, vdd)
        control += ["alter vswap dc = 0", f"alter vhalf dc = {vdd}", set_code(base["code"], vdd), SWEEP,
                    f"wrdata {shift.label}.txt v(vref)"]
        control += shift.lines_off
    control += [".endc", ".end", ""]
    log = run_deck(folder, name, f"Share shifts {name}\n" + DUT.format(**paths()) + "\n".join(control),
                   announce=False)
    table = parse_points(log)
    results = {}
    for shift in shifts:
        rows = table.get(shift.label)
        if rows is None or len(rows) != 4:
            raise SystemExit(f"shares: points for {shift.label} are missing")
        centre = balance([rows[0, c][0] for c in near], [rows[1, c][0] for c in near], near)
        sweep = read_wrdata(os.path.join(folder, f"{shift.label}.txt"), ["vref"])
        if not np.allclose(sweep["time"], base["temps"]):
            raise SystemExit(f"shares: {shift.label} swept other temperatures")
        results[shift.label] = (centre - base["centre"], sweep["vref"] - base["vref"])
    print(f"shares: {name} done, {len(shifts)} shifts", flush=True)
    return results


def comparator_run(folder, vdd, code, lines):
    """The hold steps and the comparator's threshold, at VREF, with some devices moved."""
    os.makedirs(folder, exist_ok=True)
    sources = {"sample": SAMPLE.format(vdd=vdd), "strobe": STROBE.format(vdd=vdd), "extra": INJECT,
               "track": track_source(vdd), "swap": SWAP.format(vdd=vdd)}
    control = comparator_control(vdd, code).replace(".control\nset num_threads=1\n",
                                                    ".control\nset num_threads=1\n" + "\n".join(lines) + "\n", 1)
    run_deck(folder, "comparator", "Share comparator run\n" + DUT.format(**paths(**sources)) + control,
             announce=False)
    hold_step, track_step, threshold = comparator_figures(folder, vdd)
    return hold_step - track_step + threshold


def smooth(label, change):
    """A DC sweep that jumped to another solution shows as a kink in the change."""
    kink = np.max(np.abs(np.diff(change, 2))) if change.size > 2 else 0.0
    if kink > 20e-6:
        raise SystemExit(f"shares: the sweep of {label} jumps by {kink * 1e6:.1f} uV")


def predict(base, changes, draws=DRAWS, seed=SEED):
    """TC and level over linear draws of every shift, plus the trim step's uniform residual."""
    rng = np.random.default_rng(seed)
    matrix = np.array(changes)
    weights = rng.standard_normal((draws, matrix.shape[0]))
    residual = rng.uniform(-0.5, 0.5, draws)
    curves = base["calibrated"] + weights @ matrix + np.outer(residual, base["step"])
    tc = np.array([box_tc_ppm(base["temps"], curve) for curve in curves])
    level = np.array([np.interp(SEARCH_TEMP, base["temps"], curve) for curve in curves])
    return tc, level


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    parser.add_argument("--only", default="", help="a regular expression of device names, for a trial")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "shares"))
    os.makedirs(folder, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("shares: SIGNOFF_NETLIST must be set")
    with open(netlist) as handle:
        text = handle.read()
    with open(os.path.join(ROOT, "build", "xschem", "ref_core.spice")) as handle:
        schematic = handle.read()

    shifts, skipped = collect_shifts(text, schematic)
    if args.only:
        shifts = [shift for shift in shifts if re.search(args.only, shift.name)]
    print(f"shares: {len(shifts)} shifts, {len(skipped)} devices without one", flush=True)
    for name, reason in skipped:
        print(f"shares: {name} not moved, {reason}", flush=True)

    base = base_run(folder, vdd)
    base["calibrated"] = base["vref"] + (base["centre"] - base["code"] - 0.5) * base["step"]
    print(f"shares: matched code {base['code']:05b}, balance at {base['centre']:.3f}, "
          f"TC {box_tc_ppm(base['temps'], base['vref']):.2f} ppm/C at the code", flush=True)

    # DC shifts in decks of equal size, and each transient shift in a folder of its own
    dc = [shift for shift in shifts if not shift.transient]
    transient = [shift for shift in shifts if shift.transient]
    decks = max(1, min(args.jobs, len(dc)))
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = []
        for index in range(decks):
            part = dc[index::decks]
            worker = os.path.join(folder, f"worker_{index}")
            os.makedirs(worker, exist_ok=True)
            jobs.append(pool.submit(dc_deck, worker, f"shifts_{index}", part, base, vdd))
        comparator = {"base": pool.submit(comparator_run, os.path.join(folder, "comparator_base"), vdd,
                                          base["code"], [])}
        for shift in transient:
            comparator[shift.label] = pool.submit(comparator_run, os.path.join(folder, f"comparator_{shift.label}"),
                                                  vdd, base["code"], shift.lines_on)
        for job in jobs:
            results.update(job.result())
        thresholds = {label: job.result() for label, job in comparator.items()}

    # a threshold moves the balance by threshold / slope codes
    for shift in transient:
        moved = (thresholds[shift.label] - thresholds["base"]) / base["slope"]
        results[shift.label] = (moved, moved * base["step"])

    # one line a shift
    base_tc = box_tc_ppm(base["temps"], base["calibrated"])
    base_tilt = tilt_ppm(base["temps"], base["calibrated"])
    rows = []
    print(f"{'group':14s} {'device':22s} {'par':5s} {'sigma':>10s} {'codes':>8s} {'mV at 27':>9s} "
          f"{'tilt':>8s} {'TC':>8s}")
    for shift in shifts:
        moved, change = results[shift.label]
        change = change + moved * base["step"] if not shift.transient else change
        smooth(shift.label, change)
        curve = base["calibrated"] + change
        level = float(np.interp(SEARCH_TEMP, base["temps"], change))
        tilt = tilt_ppm(base["temps"], curve) - base_tilt
        tc = box_tc_ppm(base["temps"], curve) - base_tc
        rows.append((shift, change, level, tilt))
        unit = "mV" if shift.parameter == "vth" else "%"
        sigma = shift.sigma * (1e3 if unit == "mV" else 1e2)
        print(f"{shift.group:14s} {shift.name:22s} {shift.parameter:5s} {sigma:8.4f}{unit:>2s} {moved:8.4f} "
              f"{level * 1e3:9.4f} {tilt:8.3f} {tc:8.3f}", flush=True)

    # groups in RSS, largest drift share first
    groups = {}
    for shift, change, level, tilt in rows:
        groups.setdefault(shift.group, []).append((level, tilt))
    order = sorted(groups, key=lambda group: -rss([tilt for _, tilt in groups[group]]))
    print(f"\n{'group':14s} {'tilt ppm/C':>11s} {'level mV':>9s}")
    for group in order:
        tilt = rss([tilt for _, tilt in groups[group]])
        level = rss([level for level, _ in groups[group]])
        print(f"{group:14s} {tilt:11.3f} {level * 1e3:9.4f}")
        print(figure_line(f"tilt_{group}_ppm", tilt))
        print(figure_line(f"level_{group}_mv", level * 1e3))
    quantisation = float(np.interp(SEARCH_TEMP, base["temps"], base["step"])) / math.sqrt(12)
    print(figure_line("level_trim_step_mv", quantisation * 1e3))

    tc, level = predict(base, [change for _, change, _, _ in rows])
    print(figure_line("base_tc_ppm", base_tc))
    print(figure_line("balance_code", base["centre"]))
    print(figure_line("tilt_rss_ppm", rss([tilt for _, _, _, tilt in rows])))
    print(figure_line("level_rss_mv", math.hypot(rss([level for _, _, level, _ in rows]), quantisation) * 1e3))
    print(figure_line("predicted_tc_mean_ppm", float(np.mean(tc))))
    print(figure_line("predicted_tc_sigma_ppm", float(np.std(tc, ddof=1))))
    print(figure_line("predicted_over_35_pct", float(np.mean(tc > 35.0)) * 100))
    print(figure_line("predicted_level_sigma_mv", float(np.std(level, ddof=1)) * 1e3))


if __name__ == "__main__":
    main()
