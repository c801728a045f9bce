"""Measurements on ngspice results"""

import math

import numpy as np


def _vec(x, what, dtype=float):
    """x as a non-empty, finite 1-D array."""
    try:
        a = np.asarray(x, dtype=dtype)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{what}: not numeric ({e})") from None
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"{what}: need a non-empty 1-D array")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: non-finite value")
    return a


def _waveform(time, values):
    """Time and values as equal-length arrays, time strictly increasing."""
    t = _vec(time, "time")
    v = _vec(values, "values")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples, values {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _number(x, what):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not a number") from None
    if not math.isfinite(x):
        raise ValueError(f"{what}: non-finite")
    return x


def read_wrdata(path, names):
    """Read an ngspice `wrdata path v(a) v(b) ...` file.

    Each vector is a (scale, value) column pair, so a line holds 2n numbers.
    A header line of names (`set wr_vecnames`) is checked against `names`
    (case-insensitive, as spice is). Returns {"time": scale, name: values},
    plus the scale under its header name when a header names it otherwise.
    """
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise ValueError("no vector names given")
    n = 2 * len(names)
    try:
        with open(path) as f:
            lines = [(i, s.split()) for i, s in enumerate(f, 1) if s.strip()]
    except OSError as e:
        raise ValueError(f"{path}: cannot read ({e.strerror})") from None
    if not lines:
        raise ValueError(f"{path}: empty file")
    scale_name = "time"
    try:
        float(lines[0][1][0])
    except ValueError:                      # a header line of names
        head = lines.pop(0)[1]
        low = [h.lower() for h in head]
        if (len(head) != n or len(set(low[0::2])) != 1
                or low[1::2] != [m.lower() for m in names]):
            raise ValueError(f"{path}: header {head} does not match {names}")
        scale_name = head[0]
    rows = []
    for lineno, tokens in lines:
        if len(tokens) != n:
            raise ValueError(f"{path}:{lineno}: {len(tokens)} columns, "
                             f"expected {n}")
        try:
            rows.append([float(s) for s in tokens])
        except ValueError:
            raise ValueError(f"{path}:{lineno}: not a number") from None
    if not rows:
        raise ValueError(f"{path}: no data lines")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(data[:, 0::2] != data[:, :1]):
        raise ValueError(f"{path}: scale columns disagree")
    out = {"time": data[:, 0], scale_name: data[:, 0]}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out


def drop_repeated_times(wave):
    """Keep the last sample of every run of equal times in a read_wrdata result.

    ngspice writes a time point more than once where event-driven (d_cosim)
    nodes change, with the analog values of the last pass the settled ones.
    A time that goes backwards is still an error.
    """
    time = _vec(wave["time"], "time")
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError("time goes backwards")
    keep = np.append(step > 0, True)
    return {name: np.asarray(values)[keep] for name, values in wave.items()}


def box_tc_ppm(temps, values, nominal_temp=27.0):
    """Box temperature coefficient in ppm/degC:
    (max - min) / (V(nominal_temp) * (Tmax - Tmin)) * 1e6,
    V(nominal_temp) interpolated linearly between the points."""
    t = _vec(temps, "temps")
    v = _vec(values, "values")
    if t.size != v.size:
        raise ValueError(f"{t.size} temperatures but {v.size} values")
    if t.size < 3:
        raise ValueError("need at least 3 temperature points")
    order = np.argsort(t, kind="stable")
    t, v = t[order], v[order]
    if np.any(np.diff(t) <= 0):
        raise ValueError("duplicate temperatures")
    tn = _number(nominal_temp, "nominal_temp")
    if not t[0] <= tn <= t[-1]:
        raise ValueError(f"nominal {tn} outside {t[0]}..{t[-1]}")
    vn = float(np.interp(tn, t, v))
    if vn <= 0:
        raise ValueError(f"value at nominal is {vn}, not positive")
    return float((v.max() - v.min()) / (vn * (t[-1] - t[0])) * 1e6)


def tilt_ppm(temps, values, nominal_temp=27.0):
    """Signed end-to-end slope in ppm/degC:
    (V(Tmax) - V(Tmin)) / (V(nominal_temp) * (Tmax - Tmin)) * 1e6."""
    t = _vec(temps, "temps")
    v = _vec(values, "values")
    if t.size != v.size:
        raise ValueError(f"{t.size} temperatures but {v.size} values")
    if t.size < 2:
        raise ValueError("need at least 2 temperature points")
    order = np.argsort(t, kind="stable")
    t, v = t[order], v[order]
    if np.any(np.diff(t) <= 0):
        raise ValueError("duplicate temperatures")
    tn = _number(nominal_temp, "nominal_temp")
    if not t[0] <= tn <= t[-1]:
        raise ValueError(f"nominal {tn} outside {t[0]}..{t[-1]}")
    vn = float(np.interp(tn, t, v))
    if vn <= 0:
        raise ValueError(f"value at nominal is {vn}, not positive")
    return float((v[-1] - v[0]) / (vn * (t[-1] - t[0])) * 1e6)


def sweep_spread(up_temps, up_values, down_temps, down_values):
    """Largest |up - down| of one sweep run both ways, on the same set of points."""
    tu, vu = _vec(up_temps, "up temps"), _vec(up_values, "up values")
    td, vd = _vec(down_temps, "down temps"), _vec(down_values, "down values")
    if tu.size != vu.size or td.size != vd.size:
        raise ValueError("each sweep needs as many values as points")
    order_up, order_down = np.argsort(tu), np.argsort(td)
    tu, vu, td, vd = tu[order_up], vu[order_up], td[order_down], vd[order_down]
    if tu.size != td.size or np.any(np.abs(tu - td) > 1e-9 * np.maximum(1.0, np.abs(tu))):
        raise ValueError("the two sweeps do not cover the same points")
    if np.any(np.diff(tu) <= 0):
        raise ValueError("duplicate sweep points")
    return float(np.max(np.abs(vu - vd)))


def settle_time(time, values, final, tolerance, start=0.0):
    """Earliest t >= start after which |v - final| <= tolerance*|final| to
    the end; the crossing is interpolated linearly at the band edge."""
    t, v = _waveform(time, values)
    final = _number(final, "final")
    band = _number(tolerance, "tolerance") * abs(final)
    start = _number(start, "start")
    if band <= 0:
        raise ValueError("the band tolerance*|final| must be positive")
    if not t[0] <= start <= t[-1]:
        raise ValueError(f"start {start} outside {t[0]}..{t[-1]}")
    outside = np.flatnonzero(np.abs(v - final) > band)
    if outside.size == 0:
        return start
    k = outside[-1]
    if k == v.size - 1:
        raise ValueError("the last sample is outside the band: never settles")
    edge = final + band if v[k] > final else final - band
    tc = t[k] + (edge - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return float(max(tc, start))


def crossings(time, values, threshold):
    """(times, signs) where values cross threshold, +1 rising and -1 falling.

    A sample at the threshold counts as above it, and each crossing is
    interpolated linearly between its two samples. A waveform that never
    crosses is an error.
    """
    t, v = _waveform(time, values)
    level = _number(threshold, "threshold")
    above = v >= level
    k = np.flatnonzero(above[1:] != above[:-1])
    if k.size == 0:
        raise ValueError(f"never crosses {level}")
    times = t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return times, np.where(above[k + 1], 1, -1)


def peak_to_peak(time, values, start, stop):
    """Max minus min over start <= t <= stop, including the values
    interpolated at start and stop."""
    t, v = _waveform(time, values)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start}..{stop} not inside {t[0]}..{t[-1]}")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than 2 samples in the window")
    w = np.concatenate([v[inside], np.interp([start, stop], t, v)])
    return float(w.max() - w.min())


def middlebrook(tv, ti):
    """Loop gain from Middlebrook's double injection:
    T = (Tv*Ti - 1) / (Tv + Ti + 2)."""
    tv = _vec(tv, "tv", complex)
    ti = _vec(ti, "ti", complex)
    if tv.size != ti.size:
        raise ValueError(f"tv has {tv.size} points, ti {ti.size}")
    with np.errstate(divide="ignore", invalid="ignore"):
        t = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(t)):
        raise ValueError("Tv + Ti + 2 is zero: loop gain undefined")
    return t


def phase_margin(freq, loop_gain):
    """(pm_deg, unity_freq) of the return ratio T of a negative-feedback
    loop (T large, phase near 0 at low frequency).

    PM = 180 + phase(T) at the first frequency where |T| falls through 1,
    the phase unwrapped with numpy.unwrap from the first point (which lies
    in (-180, 180]). Frequency and phase are interpolated linearly on
    log|T| against log f.
    """
    f = _vec(freq, "freq")
    g = _vec(loop_gain, "loop_gain", complex)
    if f.size != g.size or f.size < 2:
        raise ValueError("need equal-length freq and loop_gain, 2+ points")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("freq must be positive and strictly increasing")
    mag = np.abs(g)
    if np.any(mag == 0):
        raise ValueError("|T| is zero")
    if mag[0] < 1:
        raise ValueError("|T| starts below 1")
    falls = np.flatnonzero((mag[:-1] >= 1) & (mag[1:] < 1))
    if falls.size == 0:
        raise ValueError("|T| never falls through 1")
    k = falls[0]
    y = np.log(mag[k:k + 2])
    a = -y[0] / (y[1] - y[0])
    x = np.log(f[k:k + 2])
    unity = math.exp(x[0] + a * (x[1] - x[0]))
    ph = np.degrees(np.unwrap(np.angle(g)))[k:k + 2]
    return float(180.0 + ph[0] + a * (ph[1] - ph[0])), unity


def sar_search(decide, bits=5):
    """Successive approximation, MSB first: for each bit, trial = code | bit,
    kept when decide(trial) is True. Returns the final code."""
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, not {bits!r}")
    code = 0
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        if decide(trial):
            code = trial
    return code


def balance(vref_state0, vref_state1, codes):
    """Fractional code where both states give the same VREF, from a straight line."""
    codes = np.asarray(codes, dtype=float)
    diff = np.asarray(vref_state1, dtype=float) - np.asarray(vref_state0, dtype=float)
    if codes.size < 2 or codes.size != diff.size or not np.all(np.isfinite(diff)):
        raise ValueError("balance needs at least two finite points per state")
    slope, intercept = np.polyfit(codes, diff, 1)
    if slope >= 0:
        raise ValueError(f"state difference rises with the code ({slope:.3g} V a code)")
    return float(-intercept / slope)


def rss(values):
    """Root of the sum of squares."""
    return float(math.sqrt(sum(value * value for value in values)))


def figure_line(name, value):
    """'name = value' to 6 significant digits; every printed figure uses it."""
    return f"{name} = {_number(value, name):.6g}"
