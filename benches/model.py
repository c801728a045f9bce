#!/usr/bin/env python3
"""ref_model fit and agreement"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
import dcsearch  # noqa: E402
from spancal import modelfit  # noqa: E402
from spancal.measure import figure_line, read_wrdata  # noqa: E402

TNOM = 27.0
SWEEP = "dc temp -40 100 10"
# The fit sweeps run at the corner's own supply, so the check leaves that
# supply out: the two ends at tt, the other end and 1.80 V at an end corner.
CHECK_SUPPLIES = (1.62, 1.80, 1.98)
SUPPLY_STEPS = (1.62, 1.71, 1.80, 1.89, 1.98)
HELD_NEAR = 16
HELD_FAR = 0
CHECK_CODES = (0, 16, 31)
CORE_NODES = "v(vref) v(xdut.xcore.va) v(xdut.xcore.vc)"

MODEL_DECK = """\
ref_model against temperature, code and supply
.include {header}
.model refmodel ref_model {parameters}

* supply and control levels
vsup vdd 0 {vdd}
vswap swap 0 0
vhalf half 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* the model and its load
nref vdd 0 vref swap code4 code3 code2 code1 code0 half refmodel
cload vref 0 2p
"""


def sweep_lines(name, code, swap, vdd, nodes):
    """Return control lines for one temperature sweep at a held code, swap state and supply."""
    return [f"alter vsup dc = {vdd}", f"alter vswap dc = {vdd if swap else 0}",
            dcsearch.set_code(code, vdd), SWEEP, f"wrdata {name}.txt {nodes}"]


def fit_sweeps(vdd):
    """The held-code sweeps that the fit reads, as (name, code, swap, vdd)."""
    return [(f"fit_{code}_{swap}", code, swap, vdd)
            for code in (HELD_NEAR, HELD_FAR) for swap in (0, 1)]


def check_sweeps(vdd):
    """Sweeps the model is judged on, none of them used in the fit."""
    return [(f"check_{code}_{supply:.2f}", code, 0, supply)
            for code in CHECK_CODES for supply in CHECK_SUPPLIES if abs(supply - vdd) > 1e-6]


def sweep_text(name, sweeps, vdd, supply_points=False):
    """A deck of held-code sweeps, and with supply_points the supply steps at 27 C near balance."""
    lines = [".control", "set num_threads=1"]
    for sweep, code, swap, supply in sweeps:
        lines += sweep_lines(sweep, code, swap, supply, CORE_NODES)
    if supply_points:
        lines += [f"option temp={TNOM}", "alter vswap dc = 0"]
        for supply in SUPPLY_STEPS:
            lines += [f"alter vsup dc = {supply}", dcsearch.set_code(HELD_NEAR, supply), "op",
                      "let vr = v(vref)", f'echo "supply {supply} $&vr"']
    lines += [".endc", ".end", ""]
    return f"Core sweeps for the model, {name}\n" + dcsearch.DUT.format(**dcsearch.paths()) + "\n".join(lines)


def transistor_runs(folder, vdd):
    """Run the code table, the held-code sweeps, the supply points and the check sweeps.

    The three decks are independent, so they run side by side, one ngspice
    each, which takes the bench from about 8 to about 3 minutes.
    """
    with ThreadPoolExecutor(max_workers=3) as pool:
        table_job = pool.submit(dcsearch.code_table, folder, "model_table", vdd, temp=TNOM)
        fit_job = pool.submit(dcsearch.run_deck, folder, "model_core", sweep_text("fit", fit_sweeps(vdd), vdd, True))
        check_job = pool.submit(dcsearch.run_deck, folder, "model_checks", sweep_text("checks", check_sweeps(vdd), vdd))
        table, diff = table_job.result()
        log = fit_job.result()
        check_job.result()

    supply = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["supply"]:
            if len(fields) != 3:
                raise SystemExit(f"model: garbled line '{line}'")
            supply[float(fields[1])] = float(fields[2])
    if sorted(supply) != sorted(SUPPLY_STEPS):
        raise SystemExit(f"model: supply points {sorted(supply)} are not {list(SUPPLY_STEPS)}")

    curves = {}
    for name, *_ in fit_sweeps(vdd) + check_sweeps(vdd):
        curves[name] = read_wrdata(os.path.join(folder, name + ".txt"), ["vref", "va", "vc"])
    return table, diff, supply, curves


def fit(table, diff, supply, curves, vdd):
    """Return the model's parameters and the rms of the fitted curves."""
    step_in, half_steps = modelfit.trim_figures(table, diff)
    near = [curves[f"fit_{HELD_NEAR}_{swap}"] for swap in (0, 1)]
    far = [curves[f"fit_{HELD_FAR}_{swap}"] for swap in (0, 1)]
    temps = near[0]["time"]
    for curve in near[1:] + far:
        if not np.allclose(curve["time"], temps):
            raise SystemExit("model: the held-code sweeps differ in temperature")

    # trim gain and bow from the swap states
    odd_near, mean_near = modelfit.swap_split(near[0]["vref"], near[1]["vref"])
    odd_far, mean_far = modelfit.swap_split(far[0]["vref"], far[1]["vref"])
    gain, offset = modelfit.gain_and_offset(odd_near, odd_far, HELD_NEAR, HELD_FAR, step_in)
    bow = (mean_far - mean_near) / (odd_far ** 2 - odd_near ** 2)
    gain_nom, gain_exp = modelfit.fit_power(temps, gain, TNOM)
    bow_nom, bow_exp = modelfit.fit_power(temps, bow, TNOM)

    # emitter voltages near balance, then the mirror
    q1 = modelfit.fit_veb(temps, near[0]["va"], TNOM)
    q3 = modelfit.fit_veb(temps, near[0]["vc"], TNOM)
    vbg = mean_near - bow * odd_near ** 2
    core = modelfit.core_voltage(temps, q1[:2], q3[:2], TNOM)
    mirror, mirror_tc = modelfit.fit_mirror(temps, vbg, core, TNOM)

    # line regulation at 27 C
    points = sorted(supply)
    line = float(np.polyfit(points, [supply[point] for point in points], 1)[0])

    parameters = {
        "tnom": TNOM, "veb1_nom": q1[0], "m1": q1[1], "veb3_nom": q3[0], "m3": q3[1],
        "mirror": mirror, "mirror_tc": mirror_tc, "gain": gain_nom, "gain_exp": -gain_exp,
        "bow": bow_nom, "bow_exp": bow_exp, "step_in": step_in, "half_steps": half_steps,
        "line": line, "vdd_nom": vdd, "vos": offset,
    }
    return parameters, q1[2], q3[2]


def model_run(folder, parameters):
    """Sweep the model at the check points and return its VREF curves."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SystemExit("model: SIGNOFF_HEADER must be set")
    vdd = parameters["vdd_nom"]
    text = MODEL_DECK.format(header=header, vdd=vdd,
                             parameters=" ".join(f"{key}={value:.10g}" for key, value in parameters.items()))
    lines = [".control", "set num_threads=1"]
    for name, code, swap, supply in check_sweeps(vdd):
        lines += sweep_lines("model_" + name, code, swap, supply, "v(vref)")
    lines += [".endc", ".end", ""]
    dcsearch.run_deck(folder, "model_check", text + "\n".join(lines))
    return {name: read_wrdata(os.path.join(folder, f"model_{name}.txt"), ["vref"])
            for name, *_ in check_sweeps(vdd)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "model"))
    os.makedirs(folder, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    table, diff, supply, curves = transistor_runs(folder, vdd)
    parameters, rms1, rms3 = fit(table, diff, supply, curves, vdd)
    print("model: fitted " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()), flush=True)
    modelled = model_run(folder, parameters)

    # compare on points the fit never saw
    for name, *_ in check_sweeps(vdd):
        if not np.allclose(modelled[name]["time"], curves[name]["time"]):
            raise SystemExit(f"model: {name} differs in temperature between model and transistors")
    error, name, index = modelfit.errors({name: curve["vref"] for name, curve in modelled.items()},
                                         {name: curves[name]["vref"] for name in modelled})
    code, _, supply_end = next(item[1:] for item in check_sweeps(vdd) if item[0] == name)
    temp = curves[name]["time"][index]
    print(f"model: worst error {error * 1e3:.3f} mV at code {code}, {supply_end:.2f} V, {temp:.0f} C", flush=True)

    print(figure_line("max_error_mv", error * 1e3))
    print(figure_line("worst_code", code))
    print(figure_line("worst_vdd_v", supply_end))
    print(figure_line("worst_temp_c", temp))
    print(figure_line("veb1_27_mv", parameters["veb1_nom"] * 1e3))
    print(figure_line("veb3_27_mv", parameters["veb3_nom"] * 1e3))
    print(figure_line("q1_current_exp", parameters["m1"]))
    print(figure_line("q3_current_exp", parameters["m3"]))
    print(figure_line("veb_rms_uv", max(rms1, rms3) * 1e6))
    print(figure_line("mirror", parameters["mirror"]))
    print(figure_line("mirror_tc_ppm", parameters["mirror_tc"] * 1e6))
    print(figure_line("gain_g", parameters["gain"]))
    print(figure_line("gain_exp", parameters["gain_exp"]))
    print(figure_line("bow_per_v", parameters["bow"]))
    print(figure_line("step_in_mv", parameters["step_in"] * 1e3))
    print(figure_line("half_steps", parameters["half_steps"]))
    print(figure_line("offset_uv", parameters["vos"] * 1e6))
    print(figure_line("line_mv_per_v", parameters["line"] * 1e3))


if __name__ == "__main__":
    main()
