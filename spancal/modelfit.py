"""Parameters of ref_model from transistor runs"""

import math

import numpy as np

# kit values, as typed into model/ref_model.va
EG = 1.125
XTI = 5.0
TC1 = 0.514e-3
TC2 = 1.22e-6
AREA_RATIO = 24.0
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
CELSIUS_ZERO = 273.15

# core resistors in units of the array
R1_UNITS = 5.0
R2_UNITS = 28.0
R3_UNITS = 15.0
R4_UNITS = 5.0
MID_CODE = 15.5


def _array(values, what, size=None):
    a = np.asarray(values, dtype=float)
    if a.ndim != 1 or a.size < 3:
        raise ValueError(f"{what}: need a 1-D array of at least 3 points")
    if size is not None and a.size != size:
        raise ValueError(f"{what}: {a.size} points, expected {size}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: non-finite value")
    return a


def kelvin(temps_c):
    return _array(temps_c, "temperature") + CELSIUS_ZERO


def resistor_drift(kelvins, tnom):
    step = kelvins - (tnom + CELSIUS_ZERO)
    return 1.0 + TC1 * step + TC2 * step * step


def veb(temps_c, veb_nom, exponent, tnom=27.0):
    """Emitter voltage at a current that goes as T**exponent over a res_high_po resistor."""
    t = kelvin(temps_c)
    ratio = t / (tnom + CELSIUS_ZERO)
    vt = BOLTZMANN_OVER_Q * t
    return (EG * (1.0 - ratio) + veb_nom * ratio - (XTI - exponent) * vt * np.log(ratio)
            - vt * np.log(resistor_drift(t, tnom)))


def fit_veb(temps_c, volts, tnom=27.0):
    """Return (VEB at tnom, current exponent, rms residual) of a measured emitter voltage."""
    t = kelvin(temps_c)
    v = _array(volts, "emitter voltage", t.size)
    ratio = t / (tnom + CELSIUS_ZERO)
    vt = BOLTZMANN_OVER_Q * t
    known = v - EG * (1.0 - ratio) + XTI * vt * np.log(ratio) + vt * np.log(resistor_drift(t, tnom))
    basis = np.column_stack([ratio, vt * np.log(ratio)])
    (veb_nom, exponent), *_ = np.linalg.lstsq(basis, known, rcond=None)
    residual = v - veb(temps_c, veb_nom, exponent, tnom)
    return float(veb_nom), float(exponent), float(np.sqrt(np.mean(residual ** 2)))


def core_voltage(temps_c, q1, q3, tnom=27.0):
    """R3 times the branch current, with a mirror ratio of one."""
    t = kelvin(temps_c)
    veb1 = veb(temps_c, *q1, tnom=tnom)
    veb3 = veb(temps_c, *q3, tnom=tnom)
    vt = BOLTZMANN_OVER_Q * t
    current = veb1 / R2_UNITS + vt * math.log(AREA_RATIO) / R1_UNITS + (veb1 - veb3) / R4_UNITS
    return R3_UNITS * current


def fit_mirror(temps_c, vbg, core, tnom=27.0):
    """Return (mirror ratio at tnom, its drift per kelvin) so that vbg = ratio (1 + drift dT) core."""
    t = kelvin(temps_c)
    v = _array(vbg, "bandgap voltage", t.size)
    c = _array(core, "core voltage", t.size)
    basis = np.column_stack([c, c * (t - tnom - CELSIUS_ZERO)])
    (ratio, slope), *_ = np.linalg.lstsq(basis, v, rcond=None)
    return float(ratio), float(slope / ratio)


def fit_power(temps_c, values, tnom=27.0):
    """Return (value at tnom, exponent) of values = value (T / Tnom) ** exponent."""
    t = kelvin(temps_c)
    v = _array(values, "values", t.size)
    if np.any(v <= 0):
        raise ValueError("values: a power law needs positive values")
    exponent, log_nominal = np.polyfit(np.log(t / (tnom + CELSIUS_ZERO)), np.log(v), 1)
    return float(np.exp(log_nominal)), float(exponent)


def trim_figures(table, source_diff):
    """Return (input-referred step in V, half cell in steps) from a 27 C code table.

    table[run][code] is VREF with swap 0, swap 1 and swap 0 with the half cell
    on; source_diff[0] is the op-amp source difference with swap 0.
    """
    vref = np.asarray(table, dtype=float)
    diff = np.asarray(source_diff, dtype=float)
    if vref.ndim != 2 or vref.shape[0] != 3 or vref.shape[1] < 4 or diff.shape != vref.shape:
        raise ValueError("code table: need three runs of every code")
    if not np.all(np.isfinite(vref)) or not np.all(np.isfinite(diff)):
        raise ValueError("code table: non-finite value")
    codes = np.arange(vref.shape[1])
    step_in = float(np.polyfit(codes, diff[0], 1)[0])
    if step_in <= 0:
        raise ValueError(f"code table: the input step {step_in:.3g} V is not positive")

    # half cell against the mean step at VREF
    step = (vref[0, -1] - vref[0, 0]) / (vref.shape[1] - 1)
    if step <= 0:
        raise ValueError("code table: VREF falls with the code in state 0")
    half_steps = float(np.mean(vref[2] - vref[0]) / step)
    return step_in, half_steps


def swap_split(state0, state1):
    """Return (the trim's odd part, the mean) of VREF in the two swap states."""
    a = _array(state0, "state 0")
    b = _array(state1, "state 1", a.size)
    return 0.5 * (a - b), 0.5 * (a + b)


def gain_and_offset(odd_near, odd_far, code_near, code_far, step_in):
    """Return G against temperature and the op-amp offset, from the odd parts at two held codes."""
    near = _array(odd_near, "odd part near balance")
    far = _array(odd_far, "odd part far from balance", near.size)
    if code_near == code_far:
        raise ValueError("the two held codes must differ")
    gain = (near - far) / ((code_near - code_far) * step_in)
    if np.any(gain <= 0):
        raise ValueError("the trim moves VREF the wrong way")
    offset = float(np.mean(near / gain)) - step_in * (code_near - MID_CODE)
    return gain, offset


def errors(model, transistors):
    """Return (largest absolute error, its key, its index) over matching curves."""
    if set(model) != set(transistors) or not model:
        raise ValueError("model and transistor curves differ in their keys")
    worst = (-1.0, None, None)
    for key in sorted(transistors):
        ours = _array(model[key], f"model {key}")
        theirs = _array(transistors[key], f"transistors {key}", ours.size)
        error = np.abs(ours - theirs)
        index = int(np.argmax(error))
        if error[index] > worst[0]:
            worst = (float(error[index]), key, index)
    return worst
