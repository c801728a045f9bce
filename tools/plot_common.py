"""Datasheet plot helpers"""
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spancal.netlist import core_devices  # noqa: E402

SIZE_IN = (6.4, 4.0)
DPI = 100
MAX_BYTES = 100_000


def core_source(netlist_path):
    """Name what a run simulated as ref_core, from the netlist it included."""
    try:
        with open(netlist_path) as handle:
            _, hierarchical = core_devices(handle.read())
    except OSError as error:
        raise ValueError(f"{netlist_path}: cannot read ({error.strerror})") from None
    return "schematic" if hierarchical else "extracted core"


def common_source(netlist_paths):
    """The one source of several runs, which must not mix schematic and extracted core."""
    sources = {core_source(path) for path in netlist_paths}
    if len(sources) != 1:
        raise ValueError(f"the runs mix {' and '.join(sorted(sources))}")
    return sources.pop()


def printed_figure(path, name):
    """The value that a bench log prints once as 'name = value'."""
    try:
        with open(path) as handle:
            found = re.findall(rf"^{re.escape(name)} = (\S+)$", handle.read(), re.M)
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    if len(found) != 1:
        raise ValueError(f"{path}: {name} printed {len(found)} times, not once")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is {found[0]}")
    return value


def log_interp(freq, values, target):
    """Interpolate values linearly in log frequency at target, which must lie inside the sweep."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.size < 2 or freq.size != values.size:
        raise ValueError("need two or more frequencies, each with a value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log(target), np.log(freq), values))


def new_figure(rows=1):
    """A figure of the datasheet's size with rows panels sharing the x axis."""
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE_IN, squeeze=False)
    return figure, list(axes[:, 0])


def save(figure, path, tool):
    """Write the PNG and check that it stays small enough for the datasheet."""
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise SystemExit(f"{tool}: {path} is {size} bytes, more than {MAX_BYTES}")
    print(f"{tool}: wrote {path} ({size / 1000:.0f} kB)", flush=True)
