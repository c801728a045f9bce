"""Device look-up in the netlists that signoff hands to the benches"""

import re

PFET = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_high_po"


def read_subckts(text):
    """Return {subckt: [(instance, nets, model), ...]} of the X lines, all in lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("netlist: continuation line before any statement")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    subckts = {}
    current = None
    for line in joined:
        # drop quoted and braced expressions, whose spaces would split them
        line = re.sub(r"'[^']*'|\{[^}]*\}", "0", line.lower())
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise ValueError("netlist: .subckt without a name")
            current = tokens[1]
            subckts[current] = []
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 2:
                raise ValueError(f"netlist: instance {tokens[0]} has no nets")
            subckts[current].append((tokens[0], positional[:-1], positional[-1]))
    return subckts


def core_devices(text, core="ref_core"):
    """The core's instances, and whether the op-amp is still a subcircuit (the schematic)."""
    subckts = read_subckts(text)
    if core not in subckts:
        raise ValueError(f"netlist: no subcircuit {core}")
    devices = subckts[core]
    hierarchical = any(model == "ref_opamp" for _, _, model in devices)
    return devices, hierarchical


def input_device(text, side=1):
    """Instances under the core that form input device MP1 or MP2 (d g s b)."""
    devices, hierarchical = core_devices(text)
    if hierarchical:
        opamp = [name for name, _, model in devices if model == "ref_opamp"]
        return [f"{opamp[0]}.xmp{side}"]

    # The drawn pair is split into fingers, found by their gate and source
    # nets. The source is the core's own port s1 or s2.
    gate, sources = f"xa_g{side}", (f"s{side}", f"xa_s{side}")
    found = [name for name, nets, model in devices
             if model == PFET and len(nets) == 4 and nets[1] == gate and (nets[0] in sources or nets[2] in sources)]
    if not found:
        raise ValueError(f"netlist: no device with gate {gate} and source s{side}")
    return found


def resistor_chain(text, start, end):
    """Paths to the unit resistors in series from net start to net end.

    The chain is walked from start through nets that join exactly two
    resistors until it reaches end, which serves the schematic and the
    extracted core alike (its inner nets are anonymous). The extraction names
    the kit's fixed-width resistors, which wrap the generic one as x0.
    """
    devices, _ = core_devices(text)
    resistors = [(name, nets[:2]) for name, nets, model in devices if model.startswith(RESISTOR)]
    models = {name: model for name, _, model in devices}
    touching = {}
    for name, (a, b) in resistors:
        touching.setdefault(a, []).append(name)
        touching.setdefault(b, []).append(name)
    ends = dict(resistors)
    for first in touching.get(start, []):
        chain, net, device = [], start, first
        while True:
            chain.append(device)
            a, b = ends[device]
            net = b if a == net else a
            if net == end:
                return [name if models[name] == RESISTOR else f"{name}.x0" for name in chain]
            onward = [other for other in touching[net] if other != device]
            if len(onward) != 1:
                break
            device = onward[0]
    raise ValueError(f"netlist: no resistor chain from {start} to {end}")
