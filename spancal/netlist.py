"""Device look-up in the netlists that signoff hands to the benches"""

import re

PFET = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_high_po"


def read_instances(text):
    """Return {subckt: [(instance, nets, model, params), ...]} of the X lines, all in lower case.

    params holds the name=value pairs whose value is a plain number.
    """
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
            params = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    try:
                        params[key] = float(value)
                    except ValueError:
                        pass
            subckts[current].append((tokens[0], positional[:-1], positional[-1], params))
    return subckts


def read_subckts(text):
    """Return {subckt: [(instance, nets, model), ...]} of the X lines, all in lower case."""
    return {name: [entry[:3] for entry in entries] for name, entries in read_instances(text).items()}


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


def _chain_name(name):
    """A unit of a series chain drops its _N suffix (xr2aa_3 is unit 3 of xr2aa)."""
    return re.sub(r"_\d+$", "", name)


def schematic_devices(schematic):
    """Devices of the core and its op-amp as drawn in the schematic.

    Returns [(name, model, nets, params, members)], nets named as in the flat
    extracted core (op-amp nets under xa_, its ports by the core's nets), and
    the units of a resistor chain merged into one device whose nets are the
    chain's two ends. Repeated instances (xq2_1 to xq2_24) are one device.
    members lists the schematic's instance paths of a device. Each net is a
    tuple of the names it may carry.
    """
    subckts = read_instances(schematic)
    if "ref_core" not in subckts or "ref_opamp" not in subckts:
        raise ValueError("netlist: the schematic lacks ref_core or ref_opamp")
    ports = re.search(r"^\.subckt\s+ref_opamp\s+(.*)$", schematic, re.M | re.I).group(1).lower().split()
    opamp = [entry for entry in subckts["ref_core"] if entry[2] == "ref_opamp"]
    if len(opamp) != 1:
        raise ValueError("netlist: ref_core holds no single ref_opamp")
    prefix = opamp[0][0] + "_"
    joined = dict(zip(ports, opamp[0][1]))

    def alias(net, inside):
        if not inside:
            return (net,)
        if net in joined:
            return (joined[net], prefix + net)
        return (prefix + net,)

    devices = []
    chains = {}
    for cell, inside in (("ref_core", False), ("ref_opamp", True)):
        for name, nets, model, params in subckts[cell]:
            if model == "ref_opamp":
                continue
            path = f"{opamp[0][0]}.{name}" if inside else name
            if model.startswith(RESISTOR):
                chains.setdefault(_chain_name(path), []).append((path, [alias(net, inside) for net in nets[:2]],
                                                                 params))
                continue
            nets = [alias(net, inside) for net in nets]
            merged = _chain_name(path)
            named = [device for device in devices if device[0] == merged]
            if named and named[0][1:4] == (model, nets, params):
                named[0][4].append(path)
            else:
                # a stack of devices in series keeps each device's own name
                if named:
                    devices[devices.index(named[0])] = (named[0][4][0],) + named[0][1:]
                devices.append((merged if not named else path, model, nets, params, [path]))

    # a chain's ends are the nets that only one of its units touches
    for name, units in chains.items():
        count = {}
        for _, pair, _ in units:
            for net in pair:
                count[net] = count.get(net, 0) + 1
        ends = [net for net, seen in count.items() if seen == 1]
        if len(ends) != 2:
            raise ValueError(f"netlist: chain {name} has ends {ends}")
        sizes = {(params.get("w"), params.get("l")) for _, _, params in units}
        if len(sizes) != 1:
            raise ValueError(f"netlist: chain {name} has units of sizes {sorted(sizes)}")
        devices.append((name, RESISTOR, ends, units[0][2], [path for path, _, _ in units]))
    return devices


def core_paths(text, schematic):
    """{device: [instance paths under the core]} for every core device in the simulated netlist.

    The simulated core is either the schematic, whose instances keep their
    names, or the flat extracted core, whose fingers and bars are found by
    their model, size and nets. A device must be found whole: the fingers'
    widths add up to its width and a chain has all of its units.
    """
    devices = schematic_devices(schematic)
    instances = read_instances(text)
    if "ref_core" not in instances:
        raise ValueError("netlist: no subcircuit ref_core")
    core = instances["ref_core"]
    hierarchical = any(model == "ref_opamp" for _, _, model, _ in core)
    found = {}
    if hierarchical:
        names = {name for name, _, _, _ in core}
        opamp = {f"{name}.{inner}" for name, _, model, _ in core if model == "ref_opamp"
                 for inner, _, _, _ in instances.get("ref_opamp", [])}
        known = names | opamp
        for name, model, nets, params, paths in devices:
            missing = [path for path in paths if path not in known]
            if missing:
                raise ValueError(f"netlist: {missing[0]} is not in the simulated core")
            found[name] = paths
        return found

    claimed = set()
    for name, model, nets, params, members in devices:
        units = len(members)
        if model == RESISTOR:
            paths = None
            for start in nets[0]:
                for end in nets[1]:
                    try:
                        paths = resistor_chain(text, start, end)
                    except ValueError:
                        continue
            if paths is None or len(paths) != units:
                raise ValueError(f"netlist: chain {name} of {units} units not found whole")
        elif "fet" in model:
            drain, gate, source, body = nets
            width = params.get("w", 0.0)
            paths, total = [], 0.0
            for instance, inner, other, sizes in core:
                if other != model or len(inner) != 4 or abs(sizes.get("l", -1) - params["l"]) > 1e-6:
                    continue
                if inner[1] not in gate or inner[3] not in body:
                    continue
                if not ((inner[0] in drain and inner[2] in source) or (inner[0] in source and inner[2] in drain)):
                    continue
                paths.append(instance)
                total += sizes.get("w", 0.0)
            if not paths or abs(total - width) > 1e-6 * max(width, 1.0):
                raise ValueError(f"netlist: fingers of {name} add up to W = {total:g}, not {width:g}")
        else:
            paths = [instance for instance, inner, other, _ in core
                     if other == model and len(inner) == len(nets)
                     and all(net in names for net, names in zip(inner, nets))]
            if len(paths) != units:
                raise ValueError(f"netlist: {len(paths)} instances of {name}, not {units}")
        if claimed & set(paths):
            raise ValueError(f"netlist: {name} shares an instance with another device")
        claimed |= set(paths)
        found[name] = paths
    return found
