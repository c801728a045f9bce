"""Mismatch coefficients read from the PDK's model files"""

import math
import os
import re

KIT = "sky130A/libs.tech/combined/continuous"


def kit_folder():
    """The folder of the PDK's continuous models."""
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT)


class Unknown(dict):
    """Names that a kit expression uses but this script does not set read as 1."""

    def __missing__(self, key):
        return 1.0


def kit_expression(text):
    """Turn one spice parameter expression into Python."""
    text = text.strip().strip("{}'")
    text = re.sub(r"AGAUSS\s*\(\s*0\s*,\s*1(\.0)?\s*,\s*1\s*\)", "draw", text, flags=re.I)
    return text.replace("^", "**")


def read_globals(path):
    """Return the kit's matching constants (sw_mm_*) from models_global.spice."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)\s*(;.*)?$", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    if not values:
        raise SystemExit(f"kit: no matching constants in {path}")
    return values


def subckt_text(path, name):
    """Return the body of one subckt of a kit model file."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"kit: {name} not found in {path}")
    return match.group(0)


def evaluate(expression, names, draw):
    scope = Unknown(names, sqrt=math.sqrt, max=max, min=min, floor=math.floor, draw=draw)
    return eval(expression, {"__builtins__": {}}, scope)


def mos_sigma(body, constants, w, l):
    """Sigma of delvto in V for one device, from its own kit subckt."""
    params = [(match.group(1), kit_expression(match.group(2)))
              for match in re.finditer(r"^\+\s*(\w+)\s*=\s*(\{.*?\})", body, re.M)]
    if "delvto" not in [name for name, _ in params]:
        raise SystemExit("kit: no delvto in the kit subckt")

    # evaluate the subckt's own parameters in order, as with swx_vth
    def value(draw):
        scope = dict(constants, w=w, l=l, mult=1.0, mismatch_factor=1.0, MC_MM_SWITCH=1.0)
        for name, text in params:
            scope[name] = evaluate(text, scope, draw)
        return scope["delvto"]

    return value(1.0) - value(0.0)


def resistor_sigmas(body, constants, w, l):
    """Relative sigma of the body and of the head of one res_high_po."""
    names = dict(constants, w=w, l=l, mult=1.0, mismatch_factor=1.0, MC_MM_SWITCH=1.0)
    sigmas = {}
    for part in ("rhead_model", "rbody_model"):
        match = re.search(rf"^\.model\s+{part}\s+r\s*\n\+\s*rsh\s*=\s*(\{{.*?\}})", body, re.M)
        if not match:
            raise SystemExit(f"kit: no rsh for {part} in the kit subckt")
        rsh = kit_expression(match.group(1))
        sigmas[part[:5]] = evaluate(rsh, names, 1.0) / evaluate(rsh, names, 0.0) - 1
    return sigmas


def pnp_sigmas(body, constants):
    """Relative sigma of the saturation current and of beta of one PNP instance."""
    sigmas = {}
    for name in ("mm_is", "mm_bf"):
        match = re.search(rf"^\+\s*{name}\s*=\s*(\{{.*?\}})", body, re.M)
        if not match:
            raise SystemExit(f"kit: no {name} in the PNP subckt")
        expression = kit_expression(match.group(1))
        names = dict(constants, mult=1.0, mismatch_factor=1.0, MC_MM_SWITCH=1.0)
        sigmas[name[3:]] = evaluate(expression, names, 1.0) - evaluate(expression, names, 0.0)
    return sigmas


def mim_sigma(body, constants, w, l):
    """Relative sigma of one MIM capacitor's area term."""
    match = re.search(r"carea\s*=\s*(\{.*?\})", body)
    if not match:
        raise SystemExit("kit: no carea in the MIM subckt")
    expression = kit_expression(match.group(1))
    names = dict(constants, wc=w, lc=l, mult=1.0, mismatch_factor=1.0, MC_MM_SWITCH=1.0)
    return evaluate(expression, names, 1.0) / evaluate(expression, names, 0.0) - 1
