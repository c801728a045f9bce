#!/usr/bin/env python3
"""Calibration on ref_model over many offsets"""
import argparse
import concurrent.futures
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dcsearch  # noqa: E402
from spancal.measure import read_wrdata  # noqa: E402

# Spreads of the offset record (op-amp, input-referred) and of the CI
# mismatch run on 30 samples before the compensation change drew other dice
# (comparator threshold on the two capacitors, at VREF; 1.19 mV over 139
# samples of the present netlist).
OPAMP_SIGMA = 0.51e-3
COMPARATOR_SIGMA = 1.15e-3

# Spread of the calibrated VREF that the swap does not flip, so that no
# calibration reaches it: the RSS of the share record's level shares of every
# device group but the comparator and the hold pair, whose part the threshold
# above carries (make shares, level_*_mv at tt). It moves VREF in both states
# alike, so it leaves the decisions alone and adds to VREF after calibration.
LEVEL_SIGMA = 1.80e-3
WINDOW = (0.588, 0.612)
RUN_TIME = 130e-6
FINAL_FROM = 125e-6
VDD = 1.8
BITS = ["code4", "code3", "code2", "code1", "code0"]

DECK = """\
ref_cal on ref_model, sample {index}
.model refmodel ref_model {parameters} vos={offset:.6e}

* supply, reset, ready and a 2 MHz clock with 1 ns edges
vsup vdd 0 {vdd}
vrst rst 0 pwl(0 0 12u 0 12.001u {vdd})
vready ready 0 pwl(0 0 {ready_us}u 0 {ready_edge_us}u {vdd})
vclk clk 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)

* calibration logic, din = {{cmp ready rst_n clk}}
.model to_digital adc_bridge in_low={half_vdd} in_high={half_vdd} rise_delay=200p fall_delay=200p
abridge [clk rst ready] [clk_d rst_n_d ready_d] to_digital
.model ref_cal_vvp d_cosim delay=1n simulation="ivlng" sim_args=["{root}/build/rtl/ref_cal_cosim.vvp"]
acal [cmp_d ready_d rst_n_d clk_d] [done_d half_d code4_d code3_d code2_d code1_d code0_d strobe_d track_d sample_d swap_d] ref_cal_vvp
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=1n t_fall=1n
aout [done_d half_d code4_d code3_d code2_d code1_d code0_d track_d sample_d swap_d]
+ [done half code4 code3 code2 code1 code0 track sample swap] to_analog

* the model and its load
nref vdd 0 vref swap code4 code3 code2 code1 code0 half refmodel
cload vref 0 2p

* hold and track capacitors, and a comparator with its own threshold at VREF
.model hold sw vt={half_vdd} vh=0 ron=1k roff=1e12
shold vref held sample 0 hold
chold held 0 2p
strack vref tracked track 0 hold
ctrack tracked 0 2p
bdiff above 0 v = v(tracked) - v(held) - {threshold:.6e}
.model to_decision adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
adecide [above] [above_d] to_decision
.model latch d_dff clk_delay=1n set_delay=1n reset_delay=1n
alatch above_d strobe_d null null cmp_d null latch

.control
set num_threads=1
save v(vref) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 5n {run_us}u 0 20n
wrdata calibration.txt v(vref) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
"""


def fitted_parameters(log_text):
    """Return the model parameters from the model bench's 'model: fitted' line."""
    match = re.search(r"^model: fitted (.+)$", log_text, re.M)
    if not match:
        raise ValueError("no 'model: fitted' line in the model bench's log")
    parameters = {}
    for item in match.group(1).split():
        key, _, value = item.partition("=")
        try:
            parameters[key] = float(value)
        except ValueError:
            raise ValueError(f"garbled parameter '{item}'") from None
    if "vos" not in parameters or "gain" not in parameters:
        raise ValueError("the fitted line lacks vos or gain")
    return parameters


def draws(samples, seed):
    """Seeded op-amp offsets (input-referred), comparator thresholds (at VREF)
    and the level that does not flip (at VREF).

    Each spread has its own stream, so that the first N samples are the same
    whatever the number of samples asked for.
    """
    offsets = np.random.default_rng([seed, 0]).normal(0.0, OPAMP_SIGMA, samples)
    thresholds = np.random.default_rng([seed, 1]).normal(0.0, COMPARATOR_SIGMA, samples)
    levels = np.random.default_rng([seed, 2]).normal(0.0, LEVEL_SIGMA, samples)
    return offsets, thresholds, levels


def outcome(wave, vdd=VDD):
    """Return (done, code, final VREF, done time) of one calibration run."""
    time = wave["time"]
    high = vdd / 2
    done = wave["done"][-1] > high
    code = sum(int(wave[name][-1] > high) << (4 - index) for index, name in enumerate(BITS))
    final = float(np.mean(wave["vref"][time >= FINAL_FROM]))
    rising = np.flatnonzero(wave["done"] > high)
    done_time = float(time[rising[0]]) if done and rising.size else float("nan")
    return bool(done), code, final, done_time


def run_sample(folder, index, parameters, offset, threshold, ready_us):
    """Run one calibration in its own folder and return its outcome."""
    work = os.path.join(folder, f"sample_{index:04d}")
    os.makedirs(work, exist_ok=True)
    fixed = " ".join(f"{key}={value:.10g}" for key, value in parameters.items() if key != "vos")
    text = DECK.format(index=index, parameters=fixed, offset=offset + parameters["vos"], vdd=VDD,
                       half_vdd=VDD / 2, ready_us=ready_us, ready_edge_us=ready_us + 0.001,
                       root=ROOT, threshold=threshold, run_us=RUN_TIME * 1e6)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset ngbehavior=hsa\nosdi '{ROOT}/build/model/ref_model.osdi'\n")

    # a failed run is recorded, not raised
    try:
        dcsearch.run_deck(work, "calibration", text, announce=False)
    except SystemExit:
        return index, None
    try:
        wave = read_wrdata(os.path.join(work, "calibration.txt"), ["vref", "done"] + BITS)
    except ValueError:
        return index, None
    return index, outcome(wave)


def summary(offsets, thresholds, levels, results, parameters):
    """Return the record as Markdown lines, and the number of failed samples."""
    failed = [index for index, result in enumerate(results) if result is None or not result[0]]
    good = [(index, result) for index, result in enumerate(results) if result is not None and result[0]]
    codes = np.array([result[1] for _, result in good])
    finals = np.array([result[2] for _, result in good])
    whole = np.array([result[2] + levels[index] for index, result in good])
    times = np.array([result[3] for _, result in good])
    ends = [index for index, result in good if result[1] in (0, 31)]
    outside = [index for index, result in good if not WINDOW[0] <= result[2] + levels[index] <= WINDOW[1]]
    lines = [
        f"samples {len(results)}, op-amp offset sigma {OPAMP_SIGMA * 1e3:.2f} mV (input), "
        f"comparator threshold sigma {COMPARATOR_SIGMA * 1e3:.2f} mV (at VREF), "
        f"level that does not flip sigma {LEVEL_SIGMA * 1e3:.2f} mV (at VREF), "
        f"offset drawn {np.std(offsets) * 1e3:.3f} mV, threshold drawn {np.std(thresholds) * 1e3:.3f} mV, "
        f"level drawn {np.std(levels) * 1e3:.3f} mV",
        f"failed (no done or no run) {len(failed)}: {failed[:20]}",
    ]
    if good:
        lines += [
            f"VREF after calibration mean {np.mean(whole) * 1e3:.2f} mV, sigma {np.std(whole) * 1e3:.3f} mV, "
            f"min {whole.min() * 1e3:.2f} mV, max {whole.max() * 1e3:.2f} mV, with the level that does not flip",
            f"VREF after calibration without that level mean {np.mean(finals) * 1e3:.2f} mV, "
            f"sigma {np.std(finals) * 1e3:.3f} mV (offset, threshold and trim step alone)",
            f"VREF without calibration sigma {np.std(offsets) * parameters['gain'] * 1e3:.3f} mV (G times the offset)",
            f"outside {WINDOW[0]} to {WINDOW[1]} V: {len(outside)} {outside[:20]}",
            f"code at a range end: {len(ends)} {ends[:20]}",
            f"code mean {np.mean(codes):.2f}, sigma {np.std(codes):.2f} steps",
            f"done at {np.min(times) * 1e6:.1f} to {np.max(times) * 1e6:.1f} us",
            "",
            "| code | samples |",
            "|---|---|",
        ]
        for code in range(32):
            count = int(np.sum(codes == code))
            if count:
                lines.append(f"| {code:05b} | {count} |")
    return lines, len(failed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--ready-us", type=float, default=25.0, help="ready from the start-up")
    parser.add_argument("--fit-log", required=True, help="command.log of the model bench at tt")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model_calibration"))
    args = parser.parse_args()

    with open(args.fit_log) as handle:
        parameters = fitted_parameters(handle.read())
    print("model_calibration: parameters " + " ".join(f"{k}={v:.6g}" for k, v in parameters.items()), flush=True)
    offsets, thresholds, levels = draws(args.samples, args.seed)
    os.makedirs(args.out, exist_ok=True)

    results = [None] * args.samples
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_sample, args.out, index, parameters, offsets[index], thresholds[index],
                               args.ready_us) for index in range(args.samples)]
        for done_count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            index, result = future.result()
            results[index] = result
            if done_count % 50 == 0:
                print(f"model_calibration: {done_count} of {args.samples} runs", flush=True)

    with open(os.path.join(args.out, "samples.csv"), "w") as handle:
        handle.write("sample,offset_mv,threshold_mv,level_mv,done,code,vref_mv,done_us\n")
        for index, result in enumerate(results):
            drawn = f"{index},{offsets[index] * 1e3:.4f},{thresholds[index] * 1e3:.4f},{levels[index] * 1e3:.4f}"
            if result is None:
                handle.write(f"{drawn},failed,,,\n")
            else:
                handle.write(f"{drawn},{int(result[0])},{result[1]},{result[2] * 1e3:.4f},{result[3] * 1e6:.2f}\n")
    lines, failed = summary(offsets, thresholds, levels, results, parameters)
    with open(os.path.join(args.out, "summary.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    if failed:
        print(f"model_calibration: {failed} samples failed", flush=True)

    # A run that ngspice could not finish says nothing of the design, so the record stops short.
    broken = [index for index, result in enumerate(results) if result is None]
    if broken:
        sys.exit(f"model_calibration: {len(broken)} runs did not simulate, first {broken[:5]}; see their calibration.log")


if __name__ == "__main__":
    main()
