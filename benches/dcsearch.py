#!/usr/bin/env python3
"""DC trim search"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from spancal.measure import box_tc_ppm, figure_line, read_wrdata, sar_search, sweep_spread, tilt_ppm  # noqa: E402
from spancal.netlist import PFET, input_device, resistor_chain  # noqa: E402

BITS = 5
CODES = 2 ** BITS
MID_CODE = 0b10000
R2B_UNITS = 27
SEARCH_TEMP = 27
SWEEP_SPREAD = 20e-6
REPEAT_TOLERANCE = 1e-6

# The loop multiplies the op-amp input by about 13, so the default tolerances
# leave VREF uncertain by about 1 mV and let DC sweeps jump between nearby
# solutions. The absolute tolerances matter as much as reltol at ff and 1.62 V.
# The comparator's idle SR latch has a metastable DC solution that stalls
# Newton, so the nodeset puts it in one of its stable states. A sweep's first
# point starts from zero, and with both hold switches open the two capacitor
# nodes float, so Newton and gmin and source stepping failed at some corners
# and temperatures. A 1 TOhm shunt on every node defines them and moves VREF
# by under 4 uV.
DUT = """\
.include {header}
.include {netlist}
.include {root}/spice/ref_analog.sp
.options reltol=1e-6 abstol=1e-14 vntol=1e-8 itl1=2000 rshunt=1e12
.nodeset v(cmp)=0

* supply and control levels
vsup vdd 0 {{vdd}}
vswap swap 0 {swap}
vsample sample 0 {sample}
vtrack track 0 {track}
vstrobe strobe 0 {strobe}
vhalf half 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* the IP and its load
xdut vdd 0 vref swap sample track strobe code4 code3 code2 code1 code0 half cmp ready ref_analog
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=32 MF=1
{extra}"""

SWEEP = """\
.control
set num_threads=1
{shift}{set_code}alter vhalf dc = {vdd}
alter vswap dc = {swap}
option temp={temp}
op
let vr = v(vref)
echo "check $&vr"
dc temp -40 100 5
wrdata {name}.txt v(vref)
dc temp 100 -40 -5
wrdata {name}_down.txt v(vref)
.endc
.end
"""

SHIFT = """\
let shifted = {device} + {shift}
alter {device} = $&shifted
"""


def netlist_text():
    """The netlist that signoff simulates, schematic or extracted."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("dcsearch: SIGNOFF_NETLIST must be set")
    with open(netlist) as handle:
        return handle.read()


def shift_lines(shift):
    """Alter lines that move the threshold of input device MP1, in every piece of it."""
    try:
        devices = input_device(netlist_text())
    except ValueError as error:
        raise SystemExit(f"dcsearch: {error}") from None
    return "".join(SHIFT.format(device=f"@m.xdut.xcore.{device}.m{PFET}[delvto]", shift=shift)
                   for device in devices)


def set_code(code, vdd):
    """Return the alter lines that put one code on the bit sources."""
    return "".join(f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}\n"
                   for bit in range(BITS - 1, -1, -1))


# Every operating point of the table is printed as one 'point' line, so a
# point that fails to converge leaves a gap that the parser reports.
def table_control(vdd, shift_text, tail="", temp=None):
    """Unroll the table: each swap state with the half cell off, then state 0 with it on."""
    lines = [".control", "set num_threads=1", shift_text]
    if temp is not None:
        lines.append(f"option temp={temp}")
    for run in range(3):
        lines.append(f"alter vswap dc = {vdd if run == 1 else 0}")
        lines.append(f"alter vhalf dc = {vdd if run == 2 else 0}")
        for code in range(CODES):
            lines += point_lines(run, code, vdd)
    lines += [tail, ".endc", ".end", ""]
    return "\n".join(lines)


def point_lines(run, code, vdd):
    """Control lines that solve one code and echo it as 'point RUN CODE VREF DIFF'."""
    return [set_code(code, vdd).rstrip("\n"), "op", "let vr = v(vref)",
            "let diff = v(xdut.s2) - v(xdut.s1)", f'echo "point {run} {code} $&vr $&diff"']


def read_points(log):
    """Return {(run, code): (VREF, source difference)} of the echoed point lines."""
    points = {}
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            points[int(float(fields[1])), int(float(fields[2]))] = (float(fields[3]), float(fields[4]))
        except ValueError:
            raise SystemExit(f"dcsearch: garbled line '{line}'") from None
    return points


# The search decides each bit inside ngspice, so that a die costs ten
# operating points instead of the whole table. Every trial is echoed and the
# parser replays the decisions. Each op makes a new plot, so the state values
# are kept in string variables.
def sar_control(vdd, threshold=0.0, temp=SEARCH_TEMP):
    """Control lines that search the code MSB first and leave it on the bit sources."""
    lines = [f"option temp={temp}", "alter vhalf dc = 0"]
    for bit in range(BITS - 1, -1, -1):
        lines += [f"alter vcode{bit} dc = {vdd}",
                  "alter vswap dc = 0", "op", "let vr = v(vref)", 'set state0 = "$&vr"',
                  f"alter vswap dc = {vdd}", "op", "let vr = v(vref)", 'set state1 = "$&vr"',
                  f'echo "trial {bit} $state0 $state1"',
                  "let above = $state1 - $state0",
                  f"if above le {threshold:.6g}",
                  f"alter vcode{bit} dc = 0",
                  "end"]
    lines += ["alter vswap dc = 0", f"alter vhalf dc = {vdd}", "op", "let vr = v(vref)",
              'echo "held $&vr"']
    lines += [f"let bit{bit} = @vcode{bit}[dc]" for bit in range(BITS - 1, -1, -1)]
    lines.append('echo "bits ' + " ".join(f"$&bit{bit}" for bit in range(BITS - 1, -1, -1)) + '"')
    return lines


def parse_trials(log):
    """Return the echoed trials as (bit, VREF in state 0, VREF in state 1), MSB first."""
    trials = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["trial"]:
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            trials.append((int(fields[1]), float(fields[2]), float(fields[3])))
        except ValueError:
            raise SystemExit(f"dcsearch: garbled line '{line}'") from None
    if [bit for bit, _, _ in trials] != list(range(BITS - 1, -1, -1)):
        raise SystemExit(f"dcsearch: the search echoed trials {[bit for bit, _, _ in trials]}")
    for bit, state0, state1 in trials:
        if not (np.isfinite(state0) and np.isfinite(state1)):
            raise SystemExit(f"dcsearch: trial {bit} is not finite")
    return trials


def replay(trials, threshold=0.0):
    """The code that the trials keep: each bit where state 1 minus state 0 passes threshold."""
    return sum(1 << bit for bit, state0, state1 in trials if state1 - state0 > threshold)


def parse_sar(log, vdd, threshold=0.0):
    """Replay the echoed trials and return the code and VREF at it with the half cell on."""
    code = replay(parse_trials(log), threshold)
    held = bits = None
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "held" and len(fields) == 2:
                held = float(fields[1])
            elif fields[0] == "bits" and len(fields) == BITS + 1:
                bits = [float(value) for value in fields[1:]]
        except ValueError:
            raise SystemExit(f"dcsearch: garbled line '{line}'") from None
    if held is None or bits is None:
        raise SystemExit("dcsearch: the search left no held VREF or bit levels")
    levels = sum(int(level > vdd / 2) << (BITS - 1 - index) for index, level in enumerate(bits))
    if levels != code:
        raise SystemExit(f"dcsearch: the bit sources hold {levels:05b}, the trials give {code:05b}")
    return code, held


def run_deck(folder, name, text, announce=True):
    """Run one deck in batch mode and return its log."""
    deck = os.path.abspath(os.path.join(folder, name + ".sp"))
    with open(deck, "w") as handle:
        handle.write(text)
    if announce:
        print(f"dcsearch: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*(error|Error)", log, re.M):
        raise SystemExit(f"dcsearch: {name} failed, see {name}.log")

    # A transient operating point keeps going after a failed DC solution and
    # has left the MOS models at another temperature than the rest.
    if "Transient op started" in log or "source stepping failed" in log:
        raise SystemExit(f"dcsearch: {name} fell back to a transient operating point, see {name}.log")
    return log


def parse_table(log):
    """Return VREF and the source difference as [run][code] arrays."""
    vref = np.full((3, CODES), np.nan)
    diff = np.full((3, CODES), np.nan)
    for (run, code), (vr, difference) in read_points(log).items():
        vref[run, code] = vr
        diff[run, code] = difference
    if not np.all(np.isfinite(vref)) or not np.all(np.isfinite(diff)):
        raise SystemExit("dcsearch: the code table has missing points")
    return vref, diff


def code_table(folder, name, vdd, shift_text="", temp=None):
    """Sweep every code in both swap states and with the half cell on."""
    text = f"DC code table {name}\n" + DUT.format(**paths()) + table_control(vdd, shift_text, temp=temp)
    return parse_table(run_deck(folder, name, text))


# The DC tolerances stalled the transient of two extracted samples (timestep
# too small at a strobe). The transient runs at the tolerances of the other
# transient benches, after the operating point has been checked at the tight ones.
TRAN_OPTIONS = "option reltol=1e-4 abstol=1e-12 vntol=1e-6"


def comparator_control(vdd, code):
    """Return the transient that finds the hold steps and the comparator's threshold."""
    lines = [".control", "set num_threads=1", set_code(code, vdd), "op", "let vr = v(vref)",
             'echo "check $&vr"',
             "save v(vref) v(xdut.held) v(xdut.tracked) v(cmp)",
             TRAN_OPTIONS,
             "tran 5n 102u 0 20n",
             "wrdata comparator.txt v(vref) v(xdut.held) v(xdut.tracked) v(cmp)",
             ".endc", ".end", ""]
    return "\n".join(lines)


# Bench sources for the comparator run, as in calibration: both capacitors
# track in state 0 until sample opens at 4 us, swap at 4.5 us, then the track
# switch opens 0.5 us before each of 48 strobes, 2 us apart, and closes as the
# strobe ends, while a current ramp moves VREF through the held level. The
# same sources, at their starting levels, stand in the table run, so that both
# runs parse the same devices and draw the same mismatch.
STROBES = 48
FIRST_STROBE = 7e-6
# VREF still settles from the swap and the ramp's start during the first two
# strobes, so the flip is looked for from the third on.
SETTLE_STROBES = 2
STROBE_PERIOD = 2e-6
ISOLATE = 0.5e-6
SAMPLE_OPENS = 4e-6
SAMPLE = "pwl(0 {vdd} 4u {vdd} 4.001u 0)"
SWAP = "pwl(0 0 4.5u 0 4.501u {vdd})"
STROBE = "pulse(0 {vdd} 7u 1n 1n 0.5u 2u 48)"
# The ramp of +/-150 nA moves VREF by about +/-18 mV, so that the first strobe
# looked at sees tracked below held even where state 1 sits a step above
# state 0 and the comparator's threshold is 3 sigma (about 9 mV) negative.
# With +/-100 nA and every strobe looked at, 6 of 30 samples of the
# extracted core began above the flip.
INJECT = "iinj 0 vref pwl(0 0 5.5u 0 5.501u -150n 101.5u 150n)\n"


def track_source(vdd):
    """Return the track switch's PWL, closed from the start and open for one clock before each strobe."""
    points = [(0.0, vdd)]
    for index in range(STROBES):
        opening = FIRST_STROBE + STROBE_PERIOD * index - ISOLATE
        closing = opening + 2 * ISOLATE + 1e-9
        points += [(opening, vdd), (opening + 1e-9, 0.0), (closing, 0.0), (closing + 1e-9, vdd)]
    pairs = [f"{time:.9g} {level:.6g}" for time, level in points]
    lines = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def comparator_figures(folder, vdd):
    """Return the hold step, the track step and the comparator threshold, all in V.

    The hold step is held - VREF as sample opens, the track step tracked - VREF
    as track opens, and the threshold tracked - held at the flip, so that a bit
    is kept when VREF in state 1 minus VREF in state 0 exceeds
    hold step - track step + threshold.
    """
    wave = read_wrdata(os.path.join(folder, "comparator.txt"), ["vref", "held", "tracked", "cmp"])
    time = wave["time"]
    hold_step = float(np.interp(SAMPLE_OPENS + 0.4e-6, time, wave["held"])
                      - np.interp(SAMPLE_OPENS - 10e-9, time, wave["vref"]))
    strobes = FIRST_STROBE + STROBE_PERIOD * np.arange(SETTLE_STROBES, STROBES)
    before = np.interp(strobes - 10e-9, time, wave["tracked"] - wave["held"])
    track_steps = (np.interp(strobes - 10e-9, time, wave["tracked"])
                   - np.interp(strobes - ISOLATE - 10e-9, time, wave["vref"]))
    decisions = np.interp(strobes + 0.45e-6, time, wave["cmp"]) > vdd / 2
    flips = np.flatnonzero(decisions[1:] != decisions[:-1])
    if decisions[0] or not decisions[-1] or flips.size != 1:
        raise SystemExit(f"dcsearch: comparator decisions {decisions.astype(int)} have no single flip")
    flip = flips[0]
    track_step = float(0.5 * (track_steps[flip] + track_steps[flip + 1]))
    return hold_step, track_step, float(0.5 * (before[flip] + before[flip + 1]))


def search(vref, threshold=0.0):
    """Run the SAR on the table, keeping a bit while state 1 sits above state 0."""
    return sar_search(lambda trial: vref[1, trial] - vref[0, trial] > threshold, bits=BITS)


def trim_figures(vref, diff):
    """Return the trim step at VREF, the input-referred step, both in mV, and G, from a table."""
    return end_figures({0: (vref[0, 0], diff[0, 0]), CODES - 1: (vref[0, -1], diff[0, -1])})


def end_figures(points):
    """The same from state-0 points {code: (VREF, source difference)} at both ends of the trim."""
    step = (points[CODES - 1][0] - points[0][0]) / (CODES - 1) * 1e3
    step_in = abs(points[CODES - 1][1] - points[0][1]) / (CODES - 1) * 1e3
    if step <= 0 or step_in <= 0:
        raise SystemExit(f"dcsearch: trim moves VREF the wrong way ({step:.3g} mV a code)")
    return step, step_in, step / step_in


# Points in state 0 with the half cell off, after a search: both ends of the
# trim for its step and G, and the middle code for VREF before calibration.
END_CODES = (0, MID_CODE, CODES - 1)


def end_point_lines(vdd):
    """Control lines that echo VREF and the source difference at END_CODES in state 0."""
    lines = ["alter vswap dc = 0", "alter vhalf dc = 0"]
    for code in END_CODES:
        lines += point_lines(0, code, vdd)
    return lines


def parse_end_points(log):
    """Return {code: (VREF, source difference)} of the points that end_point_lines echoed."""
    echoed = read_points(log)
    points = {code: values for (run, code), values in echoed.items() if run == 0}
    if len(points) != len(echoed) or sorted(points) != sorted(END_CODES) \
            or not all(np.isfinite(points[code]).all() for code in points):
        raise SystemExit(f"dcsearch: end points at codes {sorted(points)}, not {list(END_CODES)}")
    return points


def search_text(name, vdd, sources=None, shift_text="", threshold=0.0, tail=()):
    """A deck that searches at 27 C on operating points, then runs the tail lines."""
    return f"SAR on operating points {name}\n" + DUT.format(**paths(**(sources or {}))) + "\n".join(
        [".control", "set num_threads=1", shift_text] + sar_control(vdd, threshold) + list(tail)
        + [".endc", ".end", ""])


def paths(sample="0", strobe="0", extra="", swap="0", track="0"):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("dcsearch: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return {"header": header, "netlist": netlist, "root": ROOT,
            "sample": sample, "strobe": strobe, "extra": extra, "swap": swap, "track": track}


def held_sweep(folder, name, vdd, code, shift_text="", state=0, expect=None):
    """Sweep -40 to 100 C and back with the code held, and return temperatures and VREF.

    With expect, VREF at the search temperature must repeat that value, which
    shows that the sweep's deck drew the same die as the search's.
    """
    text = (f"DC temperature sweep {name}\n" + DUT.format(**paths()) +
            SWEEP.format(vdd=vdd, name=name, shift=shift_text, set_code=set_code(code, vdd),
                         swap=vdd if state else 0, temp=SEARCH_TEMP))
    log = run_deck(folder, name, text)
    if expect is not None:
        match = re.search(r"^check (\S+)$", log, re.M)
        if not match or abs(float(match.group(1)) - expect) > REPEAT_TOLERANCE:
            raise SystemExit(f"dcsearch: {name} does not repeat the search's operating point")
    wave = read_wrdata(os.path.join(folder, f"{name}.txt"), ["vref"])
    down = read_wrdata(os.path.join(folder, f"{name}_down.txt"), ["vref"])
    spread = sweep_spread(wave["time"], wave["vref"], down["time"], down["vref"])
    if spread > SWEEP_SPREAD:
        raise SystemExit(f"dcsearch: {name} gives VREF {spread * 1e6:.1f} uV apart "
                         f"sweeping up and down, more than {SWEEP_SPREAD * 1e6:.0f} uV")
    return wave["time"], wave["vref"]


def tempco(folder, vdd, shift_mv):
    """Search at 27 C with the corner's process, supply and passives, then sweep -40 to 100 C with the code held."""
    results = {}
    for label, shift in (("matched", 0.0), ("plus", shift_mv * 1e-3), ("minus", -shift_mv * 1e-3)):
        shift_text = shift_lines(shift) if shift else ""
        tail = end_point_lines(vdd) if label == "matched" else []
        log = run_deck(folder, f"search_{label}", search_text(label, vdd, shift_text=shift_text, tail=tail))
        code, held = parse_sar(log, vdd)
        temps, swept = held_sweep(folder, f"sweep_{label}", vdd, code, shift_text, expect=held)
        tc = box_tc_ppm(temps, swept)
        print(f"dcsearch: {label}, code {code:05b}, VREF at 27 C {held:.5f} V, "
              f"TC {tc:.2f} ppm/C", flush=True)
        results[label] = (code, tc, held, parse_end_points(log) if tail else None)

    code, tc, held, points = results["matched"]
    step, step_in, gain = end_figures(points)
    print(figure_line("code", code))
    print(figure_line("vref_27_v", held))
    print(figure_line("tc_matched_ppm", tc))
    print(figure_line("tc_plus_ppm", results["plus"][1]))
    print(figure_line("tc_minus_ppm", results["minus"][1]))
    print(figure_line("tc_ppm", max(result[1] for result in results.values())))
    print(figure_line("trim_step_mv", step))
    print(figure_line("input_step_mv", step_in))
    print(figure_line("gain_g", gain))


def mismatch_sources(vdd):
    """The hold switches, the strobe and the comparator's injection of the mismatch decks."""
    return {"sample": SAMPLE.format(vdd=vdd), "strobe": STROBE.format(vdd=vdd), "extra": INJECT,
            "track": track_source(vdd)}


def mismatch(folder, vdd):
    """Search one mismatch sample, with its own hold steps and comparator threshold.

    A first search without a threshold finds where the comparator weighs, the
    code at which the search makes its last decisions; the comparator run
    there gives the level that state 1 minus state 0 must pass at VREF, and
    a second search with that level gives the code that calibration keeps.
    """
    sources = mismatch_sources(vdd)
    tail = ["alter vhalf dc = 0", "op", "let vr = v(vref)", 'echo "balance $&vr"'] + end_point_lines(vdd)
    log = run_deck(folder, "mismatch_balance", search_text("balance", vdd, sources=sources, tail=tail))
    balance, _ = parse_sar(log, vdd)
    match = re.search(r"^balance (\S+)$", log, re.M)
    if not match:
        raise SystemExit("dcsearch: the balance search echoed no state-0 VREF at its code")
    balance_vref = float(match.group(1))
    points = parse_end_points(log)

    # weigh near balance, where the search makes its last decisions
    text = ("Comparator threshold on the two capacitors\n" +
            DUT.format(**paths(**sources, swap=SWAP.format(vdd=vdd))) +
            comparator_control(vdd, balance))
    log = run_deck(folder, "mismatch_comparator", text)
    match = re.search(r"^check (\S+)$", log, re.M)
    if not match or abs(float(match.group(1)) - balance_vref) > REPEAT_TOLERANCE:
        raise SystemExit("dcsearch: the comparator run does not reproduce the search's operating point")
    hold_step, track_step, threshold = comparator_figures(folder, vdd)
    level = hold_step - track_step + threshold
    log = run_deck(folder, "mismatch_search", search_text("search", vdd, sources=sources, threshold=level))
    code, held = parse_sar(log, vdd, level)
    print(f"dcsearch: hold step {hold_step * 1e3:.3f} mV, track step {track_step * 1e3:.3f} mV, "
          f"comparator threshold {threshold * 1e3:.3f} mV, code {code:05b}", flush=True)
    print(figure_line("code", code))
    print(figure_line("hold_step_mv", hold_step * 1e3))
    print(figure_line("track_step_mv", track_step * 1e3))
    print(figure_line("comparator_offset_mv", threshold * 1e3))
    print(figure_line("threshold_at_vref_mv", level * 1e3))
    print(figure_line("vref_cal_mv", held * 1e3))
    print(figure_line("vref_uncal_mv", points[MID_CODE][0] * 1e3))
    print(figure_line("trim_step_mv", end_figures(points)[0]))


def own_search(folder, name, vdd, shift_text=""):
    """Search at 27 C on operating points, and return the code and VREF there with the half cell on."""
    return parse_sar(run_deck(folder, name, search_text(name, vdd, shift_text=shift_text)), vdd)


def drift(folder, vdd, states=False):
    """The die's own search at 27 C on operating points, then the sweep with its code held."""
    code, held = own_search(folder, "search", vdd)
    temps, state0 = held_sweep(folder, "sweep_state0", vdd, code, expect=held)
    tc = box_tc_ppm(temps, state0)
    print(f"dcsearch: code {code:05b}, VREF at 27 C {held:.5f} V, TC {tc:.2f} ppm/C", flush=True)
    print(figure_line("code", code))
    print(figure_line("vref_27_v", held))
    print(figure_line("tc_ppm", tc))
    print(figure_line("tilt_ppm", tilt_ppm(temps, state0)))
    if not states:
        return

    # the mean of both states, which the swap cannot change, and their difference
    temps1, state1 = held_sweep(folder, "sweep_state1", vdd, code, state=1)
    if not np.allclose(temps1, temps):
        raise SystemExit("dcsearch: the state sweeps cover different temperatures")
    mean = 0.5 * (state0 + state1)
    difference = state1 - state0
    print(figure_line("tc_state1_ppm", box_tc_ppm(temps, state1)))
    print(figure_line("tc_mean_ppm", box_tc_ppm(temps, mean)))
    print(figure_line("tilt_mean_ppm", tilt_ppm(temps, mean)))
    print(figure_line("difference_drift_mv", (difference.max() - difference.min()) * 1e3))


def tap_ratio(folder, vdd, raise_ppm):
    """Search with every segment of one R2b raised, and compare with the tap-ratio prediction."""
    vref, diff = code_table(folder, "table_matched", vdd)
    code = search(vref)
    step, step_in, gain = trim_figures(vref, diff)
    try:
        segments = resistor_chain(netlist_text(), "tapb", "vss")
    except ValueError as error:
        raise SystemExit(f"dcsearch: {error}") from None
    if len(segments) != R2B_UNITS:
        raise SystemExit(f"dcsearch: R2b has {len(segments)} segments, not {R2B_UNITS}")
    lines = []
    for segment in segments:
        for part in ("rhead", "rbody"):
            device = f"@r.xdut.xcore.{segment}.{part}[resistance]"
            lines.append(f"let raised = {device} * (1 + {raise_ppm}e-6)")
            lines.append(f"alter {device} = $&raised")
    lines += ["op", "let vb = v(xdut.xcore.vb)", "let tap = v(xdut.xcore.tapb)",
              'echo "tap $&vb $&tap"', ""]
    raised, _ = code_table(folder, "table_raised", vdd, shift_text="\n".join(lines))
    log = open(os.path.join(folder, "table_raised.log")).read()
    match = re.search(r"^tap (\S+) (\S+)$", log, re.M)
    if not match:
        raise SystemExit("dcsearch: no tap voltages in table_raised.log")
    branch, tap = float(match.group(1)), float(match.group(2))
    ratio = tap / branch
    predicted = gain * branch * ratio * (1 - ratio) * raise_ppm * 1e-6
    code_raised = search(raised)
    moved = raised[2, code_raised] - vref[2, code]
    print(f"dcsearch: k = {ratio:.4f}, code {code:05b} then {code_raised:05b}", flush=True)
    print(figure_line("tap_ratio_k", ratio))
    print(figure_line("vref_move_mv", moved * 1e3))
    print(figure_line("predicted_move_mv", abs(predicted) * 1e3))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["tempco", "drift", "mismatch", "tapratio"])
    parser.add_argument("--shift-mv", type=float, default=2.2,
                        help="threshold shift of one input device for the offset cases")
    parser.add_argument("--states", action="store_true",
                        help="drift: sweep state 1 as well, for the mean of both states")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "dcsearch"))
    os.makedirs(folder, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if args.mode == "tempco":
        tempco(folder, vdd, args.shift_mv)
    elif args.mode == "drift":
        drift(folder, vdd, args.states)
    elif args.mode == "mismatch":
        mismatch(folder, vdd)
    else:
        tap_ratio(folder, vdd, 1000)


if __name__ == "__main__":
    main()
