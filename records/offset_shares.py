#!/usr/bin/env python3
"""Op-amp offset shares"""
import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from spancal.kit import kit_folder, mos_sigma, read_globals, resistor_sigmas, subckt_text  # noqa: E402
from spancal.measure import balance, figure_line, rss  # noqa: E402
from dcsearch import DUT, paths, run_deck, set_code  # noqa: E402

BITS = 5
CODES = 2 ** BITS
HALF_RANGE = (CODES - 1) / 2

# instance path of each leaf inside ref_analog, as the DC search decks place it
CELLS = {"ref_opamp": "xdut.xcore.xa", "ref_trimdac": "xdut.xtrim"}

# Groups are matched in order against the device name, so the second stage's
# degeneration (R2D) is claimed before the plain resistor names.
GROUPS = [
    ("load", r"^(mn\d|rn\d)$"),
    ("pair", r"^mp\d$"),
    ("source_resistors", r"^rs\d$"),
    ("swap_switches", r"^(msi\d|msl\d|mso\d|mis\d)$"),
    ("second_stage", r"^(m2|r2d|rz)$"),
    ("tail_and_bias", r"^(mt|mb\d|rb\d)$"),
    ("trim_dac", r"^(mcopy|mdiode|msink|msteer|minv)"),
]



def parse_devices(netlist):
    """Return (cell, name, model, w, l) for every MOS and res_high_po of the op-amp and DAC."""
    devices = []
    cell = None
    with open(netlist) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1] if words[1] in CELLS else None
            continue
        if words[0].lower() == ".ends":
            cell = None
            continue
        if cell is None or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None or not ("fet" in model or "res_high_po" in model):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        params = {key.lower(): value for key, value in params.items()}
        devices.append((cell, words[0].lower()[1:], model, float(params["w"]), float(params["l"])))
    if not devices:
        raise SystemExit(f"offset_shares: no op-amp devices in {netlist}")
    return devices


def group_of(name):
    for group, pattern in GROUPS:
        if re.match(pattern, name):
            return group
    return "other"


def points(label, codes, vdd):
    """Operating points at the given codes in both swap states, each echoed once."""
    lines = []
    for state in (0, 1):
        lines.append(f"alter vswap dc = {vdd if state else 0}")
        for code in codes:
            lines.append(set_code(code, vdd))
            lines += ["op", "let vr = v(vref)", "let diff = v(xdut.s2) - v(xdut.s1)",
                      f'echo "point {label} {state} {code} $&vr $&diff"']
    return lines


def parse_points(log):
    """Return {label: {(state, code): (vref, diff)}} from the echoed point lines."""
    table = {}
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise SystemExit(f"offset_shares: garbled line '{line}'")
        values = (float(fields[4]), float(fields[5]))
        if not all(math.isfinite(value) for value in values):
            raise SystemExit(f"offset_shares: non-finite point '{line}'")
        table.setdefault(fields[1], {})[int(fields[2]), int(fields[3])] = values
    return table


def shares(folder, vdd, shift_mv, raise_pct):
    dut = DUT.format(**paths())
    netlist = os.environ["SIGNOFF_NETLIST"]

    # read the kit's matching model
    kit = kit_folder()
    constants = read_globals(os.path.join(kit, "models_global.spice"))
    devices = parse_devices(netlist)
    bodies = {}
    for model in sorted({device[2] for device in devices}):
        source = "models_resistors.spice" if "res_" in model else "models_fet.spice"
        bodies[model] = subckt_text(os.path.join(kit, source), model)

    # find the balance of the unshifted circuit over the whole code range
    control = [".control", "set num_threads=1"] + points("base", range(CODES), vdd) + [".endc", ".end", ""]
    base = parse_points(run_deck(folder, "offset_base", "Offset base table\n" + dut + "\n".join(control)))
    table = base.get("base", {})
    if len(table) != 2 * CODES:
        raise SystemExit("offset_shares: the base table has missing points")
    all_codes = list(range(CODES))
    centre = balance([table[0, c][0] for c in all_codes], [table[1, c][0] for c in all_codes], all_codes)
    step_in = abs(table[0, CODES - 1][1] - table[0, 0][1]) / (CODES - 1)
    step_out = (table[0, CODES - 1][0] - table[0, 0][0]) / (CODES - 1)
    low = min(max(int(math.floor(centre)), 0), CODES - 2)
    near = [low, low + 1]
    print(f"offset_shares: balance at code {centre:.3f}, input step {step_in * 1e3:.4f} mV, "
          f"VREF step {step_out * 1e3:.4f} mV", flush=True)

    # shift one device at a time near the balance, and put it back
    control = [".control", "set num_threads=1"] + points("none", near, vdd)
    entries = []
    for cell, name, model, width, length in devices:
        path = f"{CELLS[cell]}.x{name}"
        if "res_" in model:
            sigmas = resistor_sigmas(bodies[model], constants, width, length)
            for part in ("rbody", "rhead"):
                device = f"@r.{path}.{part}[resistance]"
                label = f"{name}.{part}"
                control += [f"let moved = {device} * (1 + {raise_pct}e-2)", f"set kept = \"$&{device}\"",
                            f"alter {device} = $&moved"]
                control += points(label, near, vdd)
                control += [f"alter {device} = $kept"]
                entries.append((label, name, raise_pct * 1e-2, sigmas[part]))
        else:
            device = f"@m.{path}.m{model}[delvto]"
            control += [f"let moved = {device} + {shift_mv}e-3", f"set kept = \"$&{device}\"",
                        f"alter {device} = $&moved"]
            control += points(name, near, vdd)
            control += [f"alter {device} = $kept"]
            entries.append((name, name, shift_mv * 1e-3, mos_sigma(bodies[model], constants, width, length)))
    control += [".endc", ".end", ""]
    shifted = parse_points(run_deck(folder, "offset_shifts", "Offset shifts\n" + dut + "\n".join(control)))

    def fractional(label):
        if label not in shifted or len(shifted[label]) != 4:
            raise SystemExit(f"offset_shares: points for {label} are missing")
        rows = shifted[label]
        return balance([rows[0, c][0] for c in near], [rows[1, c][0] for c in near], near)

    reference = fractional("none")
    groups = {}
    print(f"{'device':16s} {'shift':>10s} {'offset uV':>10s} {'sigma':>10s} {'share uV':>9s}")
    for label, name, shift, sigma in entries:
        moved = (fractional(label) - reference) * step_in
        share = moved / shift * sigma
        unit = "%" if "." in label else "mV"
        shown = sigma * (1e3 if unit == "mV" else 1e2)
        print(f"{label:16s} {shift * (1e3 if unit == 'mV' else 1e2):8.3g}{unit:>2s} {moved * 1e6:10.3f} "
              f"{shown:8.4f}{unit:>2s} {share * 1e6:9.2f}", flush=True)
        groups.setdefault(group_of(name), []).append(share)

    total = rss([share for values in groups.values() for share in values])
    coverage = HALF_RANGE * step_in / total
    print(f"offset_shares: flipping offset sigma {total * 1e3:.4f} mV at the input, "
          f"{total / step_in:.2f} steps, range covers {coverage:.2f} sigma", flush=True)
    print(figure_line("balance_code", centre))
    print(figure_line("input_step_mv", step_in * 1e3))
    print(figure_line("trim_step_mv", step_out * 1e3))
    for group, _ in GROUPS + [("other", "")]:
        if group in groups:
            print(figure_line(f"{group}_uv", rss(groups[group]) * 1e6))
    print(figure_line("sigma_in_mv", total * 1e3))
    print(figure_line("sigma_steps", total / step_in))
    print(figure_line("coverage_sigma", coverage))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shift-mv", type=float, default=1.0, help="threshold shift of each MOS")
    parser.add_argument("--raise-pct", type=float, default=1.0, help="resistance raise of each body and head")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "offset"))
    os.makedirs(folder, exist_ok=True)
    shares(folder, float(os.environ.get("SIGNOFF_VDD", "1.8")), args.shift_mv, args.raise_pct)


if __name__ == "__main__":
    main()
