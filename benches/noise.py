#!/usr/bin/env python3
"""Output noise bench"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from dcsearch import run_deck  # noqa: E402
from spancal.netlist import PFET, input_device, resistor_chain  # noqa: E402

DECK = os.path.join(ROOT, "benches", "noise.sp")
MARK = "* device terms\n"
FIGURES = ("vn_10k_uv", "vn_pair_uv", "vn_taps_uv", "share_pair", "share_taps")

# the tap resistors, both sides, above and below the taps
TAP_CHAINS = (("va", "tapa"), ("vb", "tapb"), ("tapa", "vss"), ("tapb", "vss"))


def device_terms(netlist):
    """Control lines that sum the noise power of the input pair and the tap resistors."""
    lines = ["let power_total = onoise_spectrum^2", "let power_pair = 0 * power_total"]
    for side in (1, 2):
        for device in input_device(netlist, side):
            lines.append(f"let power_pair = power_pair + onoise.m.xdut.xcore.{device}.m{PFET}^2")
    lines.append("let power_taps = 0 * power_total")
    for start, end in TAP_CHAINS:
        for segment in resistor_chain(netlist, start, end):
            path = f"onoise_r.xdut.xcore.{segment}"
            lines.append(f"let power_taps = power_taps + {path}.rbody^2 + {path}.rhead^2")
    return "\n".join(lines) + "\n"


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not netlist_path:
        sys.exit("noise: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(netlist_path) as handle:
        netlist = handle.read()
    with open(DECK) as handle:
        deck = handle.read()
    if deck.count(MARK) != 1:
        sys.exit(f"noise: {DECK} must hold one '{MARK.strip()}' line")

    # the deck with the models, the netlist and the device terms
    try:
        terms = device_terms(netlist)
    except ValueError as error:
        sys.exit(f"noise: {error}")
    title, body = deck.split("\n", 1)
    body = body.replace("$ROOT", ROOT).replace(MARK, terms)
    log = run_deck(folder, "noise_run", f"{title}\n.include {header}\n.include {netlist_path}\n{body}")

    # pass on the deck's figures, every one of them
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", log, re.M)
        if not match:
            sys.exit(f"noise: {name} missing from noise_run.log")
        print(f"{name} = {match.group(1)}")


if __name__ == "__main__":
    main()
