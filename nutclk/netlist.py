import os
import re
from dataclasses import dataclass

RING_NODES = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]
SUPPLIES = ("vdd", "vss")
STAGES = 4
# the kit scales each threshold draw by 1/sqrt(w l mult) and uses mult for nothing else, so
# mult=1e12 takes a device out of a mismatch sample
QUIET = "mult=1e12"
KIT_DEVICE = re.compile(r"^(x\S*)\s.*\b(sky130_fd_pr__\w+)", re.IGNORECASE)


@dataclass
class Device:
    """A kit device inside a subcircuit, by instance path (x74, or xc0.xia1 in a hierarchical
    netlist), kit model and nets: ports under their own names, inner nets under their path."""
    path: str
    model: str
    nodes: list

    def channel(self):
        """Drain and source nets of a transistor."""
        return self.nodes[0], self.nodes[2]


def statements(text):
    """Words of each SPICE statement, continuation lines joined, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            yield line.split()


def subcircuits(text):
    """{name: (ports, instance statements)} of every subcircuit in the text, names lower case."""
    found, inside = {}, None
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower()
            found[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            inside = None
        elif inside is not None and keyword.startswith("x"):
            found[inside][1].append([word.lower() for word in words if "=" not in word])
    return found


def devices(text, top="vco"):
    """The kit devices of subcircuit `top`, through every level of subcircuits that the text
    defines, in netlist order."""
    found = subcircuits(text)
    if top not in found:
        raise ValueError(f"no subcircuit {top}")
    leaves = []

    def walk(name, prefix, nets, depth):
        if depth > 20:
            raise ValueError(f"subcircuit {name} nests too deep")
        ports, body = found[name]
        for words in body:
            instance, nodes, model = words[0], words[1:-1], words[-1]
            resolved = [nets.get(node, prefix + node) for node in nodes]
            if model in found:
                inner_ports = found[model][0]
                if len(inner_ports) != len(resolved):
                    raise ValueError(f"{prefix}{instance}: {len(resolved)} nodes for the {len(inner_ports)} "
                                     f"ports of {model}")
                walk(model, f"{prefix}{instance}.", dict(zip(inner_ports, resolved)), depth + 1)
            else:
                leaves.append(Device(prefix + instance, model, resolved))

    walk(top, "", {port: port for port in found[top][0]}, 0)
    return leaves


def ring_stages(found):
    """Stage of each transistor of the ring, {path: stage}, from its drain and source nets: a
    device on a stage's output nodes belongs to that stage, and so does a device on a net that
    only that stage's devices reach besides the supplies (its tail). The input pair of stage k
    joins its outputs to its tail; the bias and band devices reach neither. Every stage must
    have devices on both of its outputs."""
    outputs = {node: index // 2 for index, node in enumerate(RING_NODES)}
    transistors = [device for device in found if "fet" in device.model and len(device.nodes) == 4]
    owners = {}
    tails = {}
    for device in transistors:
        stages = {outputs[net] for net in device.channel() if net in outputs}
        if len(stages) > 1:
            raise ValueError(f"{device.path} joins the outputs of two stages")
        if stages:
            stage = stages.pop()
            owners[device.path] = stage
            for net in device.channel():
                if net not in outputs and net not in SUPPLIES:
                    if tails.setdefault(net, stage) != stage:
                        raise ValueError(f"net {net} is shared by stages {tails[net]} and {stage}")
    for device in transistors:
        if device.path in owners:
            continue
        stages = {tails[net] for net in device.channel() if net in tails}
        if len(stages) == 1:
            owners[device.path] = stages.pop()
    for stage in range(STAGES):
        for node in RING_NODES[2 * stage:2 * stage + 2]:
            if not any(node in device.channel() for device in transistors if owners.get(device.path) == stage):
                raise ValueError(f"no device of stage {stage} on its output {node}")
    return owners


def control_device(found, gate, drain, source="vdd"):
    """First p device, by instance path, with its gate on `gate`, drain on `drain` and source on
    `source`: a load device of the ring, in the orientation whose operating point reads as drawn."""
    chosen = [device for device in found if device.model.startswith("sky130_fd_pr__pfet")
              and len(device.nodes) == 4 and device.nodes[1] == gate
              and device.nodes[0] == drain and device.nodes[2] == source]
    if not chosen:
        raise ValueError(f"no p device with gate {gate}, drain {drain} and source {source}")
    return min(chosen, key=lambda device: [int(part) if part.isdigit() else part
                                          for part in re.split(r"(\d+)", device.path)])


def merge_parallel(text):
    """The netlist with the kit devices of each subcircuit that share every node, model and parameter
    but m written as one device, with m the sum: the extraction gives each finger of a drawn device
    as its own instance. Without mismatch the merged devices are identical, so the circuit is the
    same; a run with mismatch samples must not use it, since each instance draws its own. Lines
    other than kit device instances inside a subcircuit are kept as they are; comments on merged
    lines are dropped."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    merged, inside, first, total = [], None, {}, {}
    for line in lines:
        words = line.split(";")[0].split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            # by definition, not by name: a netlist can define a cell twice
            inside = len(merged)
        elif keyword == ".ends":
            inside = None
        elif inside is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1].lower().startswith("sky130_fd_pr__"):
                values = [word for word in words[1:] if "=" in word]
                counts = [word for word in values if word.lower().startswith("m=")]
                if len(counts) > 1:
                    raise ValueError(f"{words[0]}: more than one m")
                count = float(counts[0][2:]) if counts else 1.0
                if count <= 0 or count != int(count):
                    raise ValueError(f"{words[0]}: m is not a positive whole number")
                rest = [word for word in values if not word.lower().startswith("m=")]
                key = (inside, " ".join(nodes).lower(), " ".join(rest).lower())
                if key not in first:
                    first[key] = (len(merged), words[0], nodes, rest)
                    total[key] = 0
                    merged.append(None)
                total[key] += int(count)
                continue
        merged.append(line)
    for key, (index, name, nodes, rest) in first.items():
        merged[index] = " ".join([name, *nodes, *rest, f"m={total[key]}"])
    return "\n".join(merged)


def merged_copy(path, folder):
    """merge_parallel of the netlist at `path`, written into `folder`; the copy's path."""
    with open(path, errors="replace") as handle:
        text = merge_parallel(handle.read())
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "merged.spice")
    with open(target, "w") as handle:
        handle.write(text)
    return target


def quiet_device(line):
    """A kit device line with QUIET before its comment, where ngspice reads it."""
    device, _, comment = line.partition(";")
    return f"{device.rstrip()} {QUIET}" + (f" ;{comment}" if comment else "")
