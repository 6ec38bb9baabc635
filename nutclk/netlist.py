import re
from dataclasses import dataclass

RING_NODES = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]
SUPPLIES = ("vdd", "vss")
STAGES = 4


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
