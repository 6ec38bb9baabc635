import re
from dataclasses import dataclass, field

import numpy as np

from nutclk.netlist import statements

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# footprint allowances, µm: a MIM needs the met3 enclosure (capm.3, 0.14) and half the 1.2 of
# bottom-plate spacing (capm.2b) on each side; a res_high_po body its two heads (2.08 in the kit's
# model) and about 0.5 of implant and spacing on each side; a transistor finger about 0.5 of
# contacted diffusion on each side of its gate and 0.2 beside its width
MIM_EDGE = 0.14 + 0.6
RES_HEADS = 2.08
RES_EDGE = 0.5
FET_DIFFUSION = 0.5
FET_EDGE = 0.2
RES_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def number(text):
    """A SPICE number: 30.13, 2f, 1.5meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Leaf:
    """A kit device or standard cell of the flattened netlist, under the top-level instance it sits in."""
    block: str
    path: str
    model: str
    nodes: list
    params: dict = field(default_factory=dict)


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model, params)])}, x instances only, names lower case."""
    found, inside = {}, None
    for words in statements(text):
        words = [word.lower() for word in words]
        if words[0] == ".subckt":
            inside = words[1]
            found[inside] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            inside = None
        elif inside is not None and words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            params = {key: number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)
                      if key in ("w", "l", "m", "mult", "nf")}
            found[inside][1].append((plain[0], plain[1:-1], plain[-1], params))
    return found


def flatten(text, top, stop=()):
    """Leaves of subcircuit top: every instance of a model the text does not define, and of the
    subcircuits named in stop, each under the name of the top-level subcircuit it belongs to
    ("top" for a leaf of top itself). Nets are top's ports by name, inner nets by path."""
    found = subcircuits(text)
    if top not in found:
        raise ValueError(f"no subcircuit {top}")
    leaves = []

    def walk(name, prefix, nets, block, depth):
        if depth > 20:
            raise ValueError(f"subcircuit {name} nests too deep")
        for instance, nodes, model, params in found[name][1]:
            resolved = [nets.get(node, prefix + node) for node in nodes]
            if model in found and model not in stop:
                ports = found[model][0]
                if len(ports) != len(resolved):
                    raise ValueError(f"{prefix}{instance}: {len(resolved)} nodes for the {len(ports)} ports of {model}")
                walk(model, f"{prefix}{instance}.", dict(zip(ports, resolved)), block or model, depth + 1)
            else:
                leaves.append(Leaf(block or "top", prefix + instance, model, resolved, params))

    walk(top, "", {port: port for port in found[top][0]}, None, 0)
    return leaves


def liberty(path, cells):
    """{cell: (area in µm², {input pin: capacitance in F})} of the named cells in a Liberty file."""
    with open(path) as handle:
        text = handle.read()
    result = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise ValueError(f"{path}: no cell {cell}")
        end = text.find("\n    cell (", start + 1)
        body = text[start:end if end > 0 else len(text)]
        area = re.search(r"\n\s*area\s*:\s*([0-9.eE+-]+)\s*;", body)
        if not area:
            raise ValueError(f"{path}: cell {cell} has no area")
        pins = {}
        for match in re.finditer(r'\n\s*pin \("(\w+)"\) \{(.*?)\n\s*\}', body, re.DOTALL):
            pin, inside = match.groups()
            capacitance = re.search(r"\n\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", inside)
            if re.search(r'direction\s*:\s*"?input', inside) and capacitance:
                pins[pin] = float(capacitance.group(1)) * 1e-12
        if not pins:
            raise ValueError(f"{path}: cell {cell} has no input pin with a capacitance")
        result[cell] = (float(area.group(1)), pins)
    return result


def ports(text):
    """{subcircuit: [ports]} of a netlist, such as the kit's standard cells."""
    return {name: found[0] for name, found in subcircuits(text).items()}


def is_fet(model):
    return re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model) is not None


def is_cell(model):
    return model.startswith("sky130_fd_sc_")


def input_loads(leaves, net, cell_ports):
    """What a net drives: [(block, path, model, pin or "gate", w·l·m in µm² for a gate)] for every
    standard cell input and transistor gate on it. A transistor's channel on the net is an error,
    since its load is not a gate's."""
    loads = []
    for leaf in leaves:
        if net not in leaf.nodes:
            continue
        if is_cell(leaf.model):
            names = cell_ports.get(leaf.model)
            if names is None or len(names) != len(leaf.nodes):
                raise ValueError(f"{leaf.path}: ports of {leaf.model} unknown or not matching")
            for name, node in zip(names, leaf.nodes):
                if node == net:
                    loads.append((leaf.block, leaf.path, leaf.model, name.upper(), None))
        elif is_fet(leaf.model):
            if leaf.nodes.index(net) != 1 or leaf.nodes.count(net) != 1:
                raise ValueError(f"{leaf.path}: {net} on a channel terminal")
            size = leaf.params["w"] * leaf.params["l"] * leaf.params.get("m", 1) * leaf.params.get("mult", 1)
            loads.append((leaf.block, leaf.path, leaf.model, "gate", size))
        else:
            raise ValueError(f"{leaf.path}: {net} drives a {leaf.model}, neither a cell nor a gate")
    if not loads:
        raise ValueError(f"net {net} drives nothing")
    return loads


def footprint(leaf, cells):
    """(kind, area in µm²) of one leaf: mim, resistor, transistor or cell, with the allowances above."""
    count = leaf.params.get("m", 1) * leaf.params.get("mult", 1)
    if leaf.model == "sky130_fd_pr__cap_mim_m3_1":
        w, l = leaf.params["w"], leaf.params["l"]
        return "mim", count * (w + 2 * MIM_EDGE) * (l + 2 * MIM_EDGE)
    match = re.fullmatch(r"sky130_fd_pr__res_high_po_(\dp\d\d)", leaf.model)
    if match:
        w = RES_WIDTHS[match.group(1)]
        return "resistor", count * (w + 2 * RES_EDGE) * (leaf.params["l"] + RES_HEADS + 2 * RES_EDGE)
    if is_fet(leaf.model):
        fingers = leaf.params.get("nf", 1)
        w, l = leaf.params["w"], leaf.params["l"]
        return "transistor", count * (w + 2 * FET_EDGE * fingers) * (l + 2 * FET_DIFFUSION)
    if is_cell(leaf.model):
        if leaf.model not in cells:
            raise ValueError(f"{leaf.path}: no area for {leaf.model}")
        return "cell", count * cells[leaf.model][0]
    raise ValueError(f"{leaf.path}: no footprint rule for {leaf.model}")


def block_areas(leaves, cells):
    """{block: {kind: µm²}} summed over the leaves."""
    areas = {}
    for leaf in leaves:
        kind, area = footprint(leaf, cells)
        totals = areas.setdefault(leaf.block, {})
        totals[kind] = totals.get(kind, 0.0) + area
    return areas


def mim_capacitance(leaves, per_area, per_edge):
    """{block: F} of the MIM capacitors at the kit's capacitance per area and per edge length
    (camimc, cpmimc), w and l in µm."""
    found = {}
    for leaf in leaves:
        if leaf.model == "sky130_fd_pr__cap_mim_m3_1":
            w, l = leaf.params["w"], leaf.params["l"]
            count = leaf.params.get("m", 1) * leaf.params.get("mult", 1)
            found[leaf.block] = found.get(leaf.block, 0.0) + count * (per_area * w * l + per_edge * 2 * (w + l))
    return found


def drift_held(vlock, window, kvi, pushing, ladder=(1 / 6, 0.361)):
    """Supply moves (V, down and up) that one calibration holds: the loop moves vint by
    pushing·Δ/|kvi| to hold the frequency, while the window's ends move with the ladder as
    fractions of vdd, and the move ends where vint meets an end. kvi < 0 and pushing > 0 in Hz/V."""
    low, high = window
    if not low < vlock < high:
        raise ValueError(f"lock voltage {vlock} V outside the window {low} to {high} V")
    if kvi >= 0 or pushing <= 0:
        raise ValueError("kvi must be negative and the pushing positive")
    slope = pushing / -kvi
    if slope <= ladder[1]:
        raise ValueError("the window's top follows the supply faster than the lock voltage")
    return (vlock - low) / (slope - ladder[0]), (high - vlock) / (slope - ladder[1])


def supply_transfer(sensitivity, pushing, f_out, f):
    """Output timing per volt of supply sine at offset f (s/V, magnitude): the ring's frequency moves by
    pushing·v, which integrates to a timing of pushing·v/(f_out·2πf), and the loop passes
    `sensitivity` of it, the transfer of a timing injected at the ring."""
    return pushing * np.abs(sensitivity) / (f_out * 2 * np.pi * np.asarray(f))


def allowed_ripple(transfer, budget_rms):
    """Largest supply sine amplitude (V) at each offset that keeps its timing within budget_rms."""
    return budget_rms * np.sqrt(2) / np.asarray(transfer)


def allowed_density(f, transfer, budget_rms):
    """Largest flat supply noise density (V/√Hz) over the band of f whose integrated timing stays
    within budget_rms."""
    f = np.asarray(f)
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("offsets must rise")
    power = np.trapezoid(np.asarray(transfer) ** 2, f)
    return budget_rms / np.sqrt(power)
