import json
import os
import re

import numpy as np

from . import measure, netlist as netlists, ngspice

F_RING = 800e6
F_REF = 50e6
STEPS_PER_CYCLE = 200
START_CYCLES = 6
KICKS_PER_NODE = 10
KICK_SPACING = 2.5
KICK_RECOVERY = 1.5
KICK_SHARE = 0.005
LINEARITY_TOLERANCE = 0.1
HARMONICS = 5
INSTANTS = 16
NOISE_SWEEP = "dec 3 1k 100meg"
GRID = np.geomspace(1e3, 1e8, 201)

RING_NODES = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]

# stages of the reference path, each taken as one kit inverter: on both sides the pfd's input
# clkbuf_1 (2), dfrtp_1 clock to output (4) and splitter (3); before them the reference buf_4 (2),
# and the divider's cml2cmos buffer (4), tspc output stage (3) and dfxtp_4 clock to output (4)
REFERENCE_STAGES = 2 * 9 + 2 + 11
STAGE_LOAD = "sky130_fd_sc_hd__inv_4"


def _ring_lines(vdd, band, vint, vprop, buffers=True):
    bits = "\n".join(f"vb{k} b{k} 0 {vdd if band >> k & 1 else 0}" for k in range(4))
    if buffers:
        loads = "\n".join(f"xl{k}a clk{k} 0 0 vdd vdd o{k}a sky130_fd_sc_hd__inv_4\n"
                          f"xl{k}b clk{k} 0 0 vdd vdd o{k}b sky130_fd_sc_hd__inv_4\n"
                          f"cl{k} clk{k} 0 5f" for k in range(8))
        buffer = ("xbuf p0 p1 p2 p3 n0 n1 n2 n3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkdiv ib_buf vdd 0 cml2cmos\n"
                  f"{loads}\ncdiv clkdiv 0 10f")
    else:
        buffer = ("* the buffer bank's bias diode in place of the bank\n"
                  "xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1")
    return f"""vsupply vdd 0 {vdd}
vint vint 0 {vint:.6g}
vprop vprop 0 {vprop:.6g}
{bits}
xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd 0 bias
xvco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ib_vco vdd 0 vco
{buffer}
* the lower pump and filter bias outputs are loaded by nmos diodes as in the loop
xdcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xdlf ib_lf ib_lf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"""


def _pwl(times, currents, width):
    points = ["0 0"]
    for time, current in zip(times, currents):
        points.append(f"{time:.6e} 0 {time + width:.6e} {current:.6e} {time + 2 * width:.6e} 0")
    return " ".join(points)


def ring_deck(header, netlist, vdd, band, vint, vprop, stop, kicks=()):
    """Ring, buffers and bias at fixed controls for `stop` seconds at 200 steps an 800 MHz cycle.
    kicks is a list of (time, node, charge): triangular current pulses two steps wide into the
    node. Without kicks the deck also measures the capacitance of p0 at the operating point."""
    step = 1 / F_RING / STEPS_PER_CYCLE
    sources = []
    for node in RING_NODES:
        chosen = [(time, charge / step) for time, target, charge in kicks if target == node]
        if chosen:
            sources.append(f"ikick_{node} 0 {node} pwl({_pwl(*zip(*chosen), step)})")
    probe = "" if kicks else "iprobe 0 p0 dc 0 ac 1"
    capacitance = "" if kicks else """op
ac lin 1 50g 50g
let node_capacitance = imag(1 / v(p0)) / (2 * pi * 50e9)
echo "node_capacitance = $&node_capacitance"
"""
    saves = " ".join(f"v({node})" for node in RING_NODES)
    return f"""* ring, buffers and bias with charge kicks
.include {header}
.include {netlist}
{_ring_lines(vdd, band, vint, vprop)}
{chr(10).join(sources)}
{probe}
.ic v(p0)={vdd} v(n0)={vdd - 0.6}
* the ring nodes alone: the same records as saving every node, 7% less cpu (isf reference run, tt, by hand)
.save {saves}
.options method=trap
.control
set num_threads=1
{capacitance}tran {step:.4g} {stop:.6g}
wrdata ring.txt {saves}
.endc
.end
"""


def crossings(data):
    """Zero crossings of the four differential ring nodes, rising and falling, as a list of
    eight arrays ordered p0 rising, p0 falling, p1 rising, ..."""
    found = []
    for stage in range(4):
        difference = data[f"p{stage}"] - data[f"n{stage}"]
        for rising in (True, False):
            found.append(measure.edge_times(data["scale"], difference, 0.0, rising))
    return found


def kick_shifts(reference, kicked, kicks, period, recovery=KICK_RECOVERY):
    """Timing shift that each kick leaves, in seconds (positive: later crossings).
    reference and kicked are the crossing lists of an unkicked and a kicked run of the same
    deck; their difference is a staircase with one step a kick. Each step is the mean difference
    over the crossings from `recovery` periods after the kick to the next kick, less the mean
    over the same window before it."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must be given and rising")
    if len(reference) != len(kicked):
        raise ValueError("the two runs have a different number of crossing series")
    times, differences = [], []
    for base, moved in zip(reference, kicked):
        if abs(base.size - moved.size) > 1:
            raise ValueError(f"crossing counts differ by more than one: {base.size} and {moved.size}")
        count = min(base.size, moved.size)
        times.append(base[:count])
        differences.append(moved[:count] - base[:count])
    times, differences = np.concatenate(times), np.concatenate(differences)
    if np.any(np.abs(differences) > period / 4):
        raise ValueError("a kicked crossing moved by more than a quarter period: the kicks are too large")
    starts = np.concatenate(([kicks[0] - period], kicks + recovery * period))
    ends = np.concatenate((kicks, [np.inf]))
    levels = []
    for start, end in zip(starts, ends):
        inside = (times >= start) & (times < end)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"fewer than four crossings between {start:.4g} s and {end:.4g} s")
        levels.append(np.mean(differences[inside]))
    return np.diff(levels)


def kick_phases(rising, falling, kicks, nodes, period):
    """Phase of each kick in cycles, from the last rising crossing of its own node: p0 - n0
    rising for p0, falling for n0."""
    phases = []
    for time, node in zip(kicks, nodes):
        edges = rising if node == "p0" else falling
        earlier = edges[edges <= time]
        if earlier.size == 0:
            raise ValueError(f"no crossing before the kick at {time:.4g} s")
        phases.append((time - earlier[-1]) / period)
    return np.asarray(phases)


def fit_isf(phases, values, harmonics=HARMONICS):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of a periodic function of phase (cycles)
    from its samples, by least squares."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size != values.size or phases.size < 2 * harmonics + 1:
        raise ValueError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(_basis(phases, harmonics), values, rcond=None)
    return coefficients


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.stack(columns, axis=-1)


def isf_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(phases, float), harmonics) @ coefficients


def read_raw(path):
    """Vectors of a real binary ngspice raw file, as a dict of arrays."""
    if not os.path.exists(path):
        raise ngspice.SimulationError(f"no raw file {path}")
    data = open(path, "rb").read()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise ngspice.SimulationError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    try:
        fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
        if "complex" in fields.get("Flags", ""):
            raise ngspice.SimulationError(f"{path}: complex data, a real plot expected")
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
    except (KeyError, ValueError, IndexError) as failure:
        raise ngspice.SimulationError(f"{path}: unreadable header ({failure})")
    if len(body) != 8 * count * points:
        raise ngspice.SimulationError(f"{path}: {len(body)} data bytes, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ngspice.SimulationError(f"{path}: values that are not finite")
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def device_noise(vectors):
    """Per device, the (flicker, other) output noise power densities from a noise plot, in
    output units squared per hertz. A device is any generator with a 1overf part; the sum of
    all devices must make up the total output noise."""
    found = {}
    for name in vectors:
        match = re.match(r"^onoise[._](.+)[._]1overf$", name)
        if match:
            total_name = name[: -len("1overf") - 1]
            if total_name not in vectors:
                raise ngspice.SimulationError(f"noise plot: {name} without its total {total_name}")
            flicker = vectors[name] ** 2
            total = vectors[total_name] ** 2
            found[match.group(1)] = (flicker, np.maximum(total - flicker, 0.0))
    if not found or "onoise_spectrum" not in vectors:
        raise ngspice.SimulationError("noise plot without device contributions")
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(flicker + other for flicker, other in found.values())
    if np.any(np.abs(summed - total) > 0.01 * total):
        raise ngspice.SimulationError("noise plot: the device contributions do not add up to the total")
    return found


def _schedule(count=KICKS_PER_NODE, period=1 / F_RING):
    """Kick times and nodes: p0 and n0 in turn, KICK_SPACING periods apart, p0 at phases k/count of
    the nominal period and n0 half a step later, so that the phase moves slowly from kick to kick
    and every kick has at least a period of settled crossings after its recovery; then a kick of
    half the charge into p0 at the first kick's phase. Returns (times, nodes, stop)."""
    times, nodes = [], []
    for k in range(2 * count):
        step = k // 2 / count + (0.5 / count if k % 2 else 0.0)
        times.append((START_CYCLES + k * KICK_SPACING + step) * period)
        nodes.append("n0" if k % 2 else "p0")
    times.append((START_CYCLES + 2 * count * KICK_SPACING + 1.0) * period)
    nodes.append("p0")
    stop = times[-1] + (KICK_RECOVERY + 1.5) * period
    return np.asarray(times), nodes, stop


def isf_reference(header, netlist, folder, vdd, band, vint, vprop):
    """The unkicked run of the kick schedule: its crossings, measured period, node capacitance of p0
    and swing of p0, and its data."""
    times, _, stop = _schedule()
    log = ngspice.run(ring_deck(header, netlist, vdd, band, vint, vprop, stop), folder, "ring")
    capacitance = ngspice.measures(log).get("node_capacitance")
    if capacitance is None or not capacitance > 0:
        raise ngspice.SimulationError("the node capacitance of p0 was not measured")
    reference = ngspice.read_columns(os.path.join(folder, "ring.txt"), RING_NODES)
    edges = crossings(reference)
    period = float(np.median(np.diff(edges[0][edges[0] > times[0]])))
    settled = reference["scale"] > START_CYCLES / F_RING / 2
    swing = float(np.ptp(reference["p0"][settled]))
    return {"period": period, "capacitance": capacitance, "swing": swing, "edges": edges, "reference": reference}


def isf_kicks(header, netlist, folder, vdd, band, vint, vprop, base, share=KICK_SHARE):
    """The kicked run of the kick schedule against isf_reference's run `base`, each kick `share` of
    the node charge (capacitance times swing of p0) and the last one half of it. Returns what
    measure_isf does, with the timing shift of each kick, without judging the half kick."""
    times, nodes, stop = _schedule()
    charge = share * base["capacitance"] * base["swing"]
    charges = np.full(len(times), charge)
    charges[-1] = charge / 2
    kicks = list(zip(times, nodes, charges))
    ngspice.run(ring_deck(header, netlist, vdd, band, vint, vprop, stop, kicks), folder, "ring")
    kicked = crossings(ngspice.read_columns(os.path.join(folder, "ring.txt"), RING_NODES))
    period = base["period"]
    shifts = kick_shifts(base["edges"], kicked, times, period)
    phases = kick_phases(kicked[0], kicked[1], times, nodes, period)
    sensitivity = shifts / charges

    full = slice(0, len(times) - 1)
    coefficients = fit_isf(phases[full], sensitivity[full])
    fitted = isf_value(coefficients, phases[full])
    rms = float(np.sqrt(np.mean(fitted ** 2)))
    residual = float(np.sqrt(np.mean((sensitivity[full] - fitted) ** 2)))
    p_only = [k for k in range(len(times) - 1) if nodes[k] == "p0"]
    n_only = [k for k in range(len(times) - 1) if nodes[k] == "n0"]
    grid = np.linspace(0, 1, 64, endpoint=False)
    symmetry = float(np.sqrt(np.mean((isf_value(fit_isf(phases[p_only], sensitivity[p_only], 3), grid)
                                      - isf_value(fit_isf(phases[n_only], sensitivity[n_only], 3), grid)) ** 2)))
    expected = float(isf_value(coefficients, phases[-1:])[0])
    linearity = abs(sensitivity[-1] - expected) / rms
    return {"coefficients": coefficients, "period": period, "capacitance": base["capacitance"],
            "swing": base["swing"], "share": share, "charge": charge, "charges": charges, "shifts": shifts,
            "phases": phases, "sensitivity": sensitivity, "nodes": nodes, "residual": residual / rms,
            "symmetry": symmetry / rms, "linearity": linearity, "half_kick": (float(sensitivity[-1]), expected),
            "rms": rms, "edges": base["edges"], "reference": base["reference"]}


def measure_isf(header, netlist, folder, vdd, band, vint, vprop):
    """Impulse sensitivity of a ring node from charge kicks: an unkicked and a kicked transient
    of the same deck, the kicks into p0 and n0. Returns a dict with the Fourier coefficients of
    the timing shift per charge (s/C) against phase from the node's own rising crossing (p0 and
    n0 fitted together, since the cell is symmetric), the measured period, the node capacitance
    and swing, the kick charge, the linearity check and the reference run's data."""
    base = isf_reference(header, netlist, os.path.join(folder, "reference"), vdd, band, vint, vprop)
    isf = isf_kicks(header, netlist, os.path.join(folder, "kicked"), vdd, band, vint, vprop, base)
    if isf["linearity"] > LINEARITY_TOLERANCE:
        half, expected = isf["half_kick"]
        raise ngspice.SimulationError(f"the half kick gives {half:.4g} s/C against {expected:.4g} "
                                      f"from the full kicks: the kicks are not in the linear regime")
    return isf


def kick_departure(base_phases, base_sensitivity, phases, sensitivity, coefficients):
    """How far kicks of another size depart from the same kicks of the size used, kick by kick: each
    kick's sensitivity less the base kick's, the base moved to the other kick's phase along the base
    ISF `coefficients` (fit_isf), over the base ISF's rms; and the gain, the least-squares scale from
    the moved base sensitivities to the other ones. Returns (departures, gain)."""
    arrays = [np.asarray(x, float) for x in (base_phases, base_sensitivity, phases, sensitivity)]
    coefficients = np.asarray(coefficients, float)
    if arrays[0].ndim != 1 or arrays[0].size < 2 or any(x.shape != arrays[0].shape for x in arrays):
        raise ValueError(f"kicks of shapes {[x.shape for x in arrays]}")
    if coefficients.ndim != 1 or coefficients.size < 3 or coefficients.size % 2 == 0:
        raise ValueError(f"{coefficients.size} Fourier coefficients")
    if not all(np.all(np.isfinite(x)) for x in arrays + [coefficients]):
        raise ValueError("values that are not finite")
    base_phases, base_sensitivity, phases, sensitivity = arrays
    if np.any(base_phases < 0) or np.any(base_phases >= 1) or np.any(phases < 0) or np.any(phases >= 1):
        raise ValueError("phases outside one cycle")
    apart = (phases - base_phases + 0.5) % 1 - 0.5
    if np.any(np.abs(apart) > 0.05):
        raise ValueError(f"kicks {np.abs(apart).max():.3f} cycles apart: not the same kicks")
    grid = np.linspace(0, 1, 256, endpoint=False)
    rms = float(np.sqrt(np.mean(isf_value(coefficients, grid) ** 2)))
    if not rms > 0:
        raise ValueError("an ISF of zero rms")
    moved = base_sensitivity + isf_value(coefficients, phases) - isf_value(coefficients, base_phases)
    gain = float(moved @ sensitivity / (moved @ moved))
    return (sensitivity - moved) / rms, gain


def ring_cells(netlist, instance="xvco"):
    """The ring's delay cells and the devices of each, from the connections of subcircuit vco in
    the netlist, flat as extracted or in its delay cells as in the schematic. Returns (cells,
    devices): cells is {cell: (outp net, outn net)} in the names of the ring deck, one cell a stage
    (stage0 to stage3); devices is {instance path in the deck: (cell or None, group)} for every
    transistor of the vco, a device outside the stages (bias diode, band decoder) with cell None.
    The group names what the device is by its gate: cell.vint, cell.vprop, cell.band (band loads),
    cell.diode, cell.pair, cell.tail; outside the cells vco. and its gate net."""
    try:
        found = netlists.devices(open(netlist, errors="replace").read(), "vco")
        stages = netlists.ring_stages(found)
    except ValueError as failure:
        raise ValueError(f"{netlist}: {failure}") from None
    cells = {f"stage{stage}": (RING_NODES[2 * stage], RING_NODES[2 * stage + 1]) for stage in range(4)}
    devices = {}
    for device in found:
        if device.path not in stages and "fet" not in device.model:
            continue
        gate = device.nodes[1]
        stage = stages.get(device.path)
        if stage is None:
            devices[f"{instance}.{device.path}"] = (None, "vco." + re.sub(r"\d+$", "", gate))
            continue
        if gate in ("vint", "vprop"):
            group = gate
        elif gate in device.channel():
            group = "diode"
        elif gate in RING_NODES:
            group = "pair"
        elif any(net in cells[f"stage{stage}"] for net in device.channel()):
            group = "band"
        else:
            group = "tail"
        devices[f"{instance}.{device.path}"] = (f"stage{stage}", "cell." + group)
    return cells, devices


def node_phases(edges, time, period):
    """Phase in cycles of each ring node at `time`, from its own rising crossing: p_s from the
    rising crossing of p_s - n_s, n_s from its falling one."""
    phases = {}
    for stage in range(4):
        for node, series in ((f"p{stage}", edges[2 * stage]), (f"n{stage}", edges[2 * stage + 1])):
            earlier = series[series <= time]
            if earlier.size == 0:
                raise ValueError(f"no crossing of {node} before {time:.4g} s")
            phases[node] = (time - earlier[-1]) / period
    return phases


def cycle_instants(edges, stop, period, count=INSTANTS):
    """`count` instants spread over the last whole cycle of p0 - n0 before `stop`."""
    rising = edges[0][edges[0] < stop - period]
    if rising.size < 2:
        raise ValueError("no whole cycle in the record")
    return rising[-1] + period * np.arange(count) / count


def ring_noise_deck(header, netlist, vdd, band, vint, vprop, points, weights):
    """Noise of the ring's devices at points of the cycle: every ring node held at its voltage
    of that point, and the output the sum over nodes of a weight times the current that the
    devices push into the node. For each point four noise runs (weights 1 on the p nodes, on the
    n nodes, on all nodes, and the given ISF weights) and the ac transfer of a current into the
    tail bias node to the weighted output."""
    holds = "\n".join(f"vhold_{node} {node} 0 dc 0" for node in RING_NODES)
    scales = "\n".join(f"vweight_{node} weight_{node} 0 dc 0" for node in RING_NODES)
    total = " + ".join(f"v(weight_{node}) * i(vhold_{node})" for node in RING_NODES)
    runs = []
    for index, (voltages, isf) in enumerate(zip(points, weights)):
        lines = [f"alter vhold_{node} dc = {voltages[node]:.6g}" for node in RING_NODES]
        cases = {"p": {node: float(node[0] == "p") for node in RING_NODES},
                 "n": {node: float(node[0] == "n") for node in RING_NODES},
                 "both": {node: 1.0 for node in RING_NODES},
                 "isf": isf}
        for case, values in cases.items():
            lines += [f"alter vweight_{node} dc = {values[node]:.6g}" for node in RING_NODES]
            lines += [f"noise v(sum) vnoise_input {NOISE_SWEEP} 1", "setplot previous",
                      f"write point{index}_{case}.raw", "destroy all"]
        lines += ["alter @iprobe[acmag] = 1", "ac lin 1 1k 1k", "let transfer = real(v(sum))",
                  f'echo "bias_transfer_{index} = $&transfer"', "alter @iprobe[acmag] = 0", "destroy all"]
        runs.append("\n".join(lines))
    body = "\n".join(runs)
    return f"""* ring device noise at points of the cycle
.include {header}
.include {netlist}
{_ring_lines(vdd, band, vint, vprop, buffers=False)}
{holds}
{scales}
bsum sum 0 v = {total}
iprobe 0 ib_vco dc 0 ac 0
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
* extra iterations for the operating points with every ring node held
.options itl1=500 itl6=500
.control
set num_threads=1
set filetype=binary
{body}
.endc
.end
"""


def _instance(device):
    """Instance path of a device of a noise plot: m.xvco.x74.msky130_fd_pr__pfet_01v8 is xvco.x74,
    the kit device inside its subcircuit left off."""
    words = device.split(".")
    return ".".join(words[1:-1]) if len(words) > 2 else device


def _owner(device, devices):
    return devices.get(_instance(device), (None, None))[0]


def combine_ring(cells, devices, weights, runs, bias_transfers):
    """Timing-rate noise of the free-running ring, (s/s)^2/Hz over the noise frequencies, as
    (white, flicker, check). Each device's noise reaches the output through the ISF of the node
    it drives, weighted at every point of the cycle (cyclostationary). Its white part adds as the
    mean over the points of the weighted power; its flicker part, slow against the cycle, adds as
    the square of the mean of the signed weighted amplitude. A device of a delay cell pushes
    current into its cell's two nodes with signs that hold over the cycle; the runs with unit
    weights on the p nodes, the n nodes and both give the two amplitudes and their relative sign.
    A device outside the cells (bias, band decoder) acts on all cells together through the tail
    bias, and its sign at each point is that of the ac transfer from the tail bias node.
    check is the ratio of the rebuilt cell-device noise to the noise of the run with ISF weights
    at the same points, which must be near 1. parts holds each device's (white, flicker). devices
    gives each device's cell by instance path, as ring_cells does."""
    count = len(runs)
    if not count == len(weights) == len(bias_transfers):
        raise ValueError("points, weights and transfers differ in number")
    white, flicker = 0.0, 0.0
    rebuilt, direct = 0.0, 0.0
    parts = {}
    for device in runs[0]["isf"]:
        cell = _owner(device, devices)
        if cell is None:
            amplitude, power = 0.0, 0.0
            for run, transfer in zip(runs, bias_transfers):
                device_flicker, device_other = run["isf"][device]
                amplitude = amplitude + np.sign(transfer) * np.sqrt(device_flicker) / count
                power = power + device_other / count
            white, flicker = white + power, flicker + amplitude ** 2
            parts[device] = (power, amplitude ** 2)
            continue
        outp, outn = cells[cell]
        cases = [[np.asarray(run[case][device]) for case in ("p", "n", "both")] for run in runs]
        size_p = np.mean([np.sqrt(p[0][0]) for p, _, _ in cases])
        size_n = np.mean([np.sqrt(n[0][0]) for _, n, _ in cases])
        amplitude, power = 0.0, 0.0
        for run, point, (p, n, both) in zip(runs, weights, cases):
            weight_p, weight_n = point[outp], point[outn]
            cross = both - p - n
            sign = np.sign(cross[0][0]) if cross[0][0] != 0 else 1.0
            sign_p, sign_n = (1.0, sign) if size_p >= size_n else (sign, 1.0)
            amplitude = amplitude + (weight_p * sign_p * np.sqrt(p[0]) + weight_n * sign_n * np.sqrt(n[0])) / count
            other = weight_p ** 2 * p[1] + weight_n ** 2 * n[1] + weight_p * weight_n * cross[1]
            power = power + np.maximum(other, 0.0) / count
            flicker_power = weight_p ** 2 * p[0] + weight_n ** 2 * n[0] + weight_p * weight_n * cross[0]
            rebuilt = rebuilt + np.maximum(other, 0.0) + np.maximum(flicker_power, 0.0)
            direct = direct + run["isf"][device][0] + run["isf"][device][1]
        white, flicker = white + power, flicker + amplitude ** 2
        parts[device] = (power, amplitude ** 2)
    direct = np.asarray(direct, float)
    check = float(np.median(np.asarray(rebuilt, float) / direct)) if np.all(direct > 0) else float("nan")
    return white, flicker, check, parts


def flicker_corner(f, white, flicker):
    """Lowest frequency at which the flicker part falls to the white part (log interpolation)."""
    f, white, flicker = (np.asarray(x, float) for x in (f, white, flicker))
    ratio = np.log(flicker / white)
    below = np.flatnonzero(ratio <= 0)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the flicker part does not cross the white part inside the frequency range")
    k = below[0]
    share = ratio[k - 1] / (ratio[k - 1] - ratio[k])
    return float(np.exp(np.log(f[k - 1]) + share * (np.log(f[k]) - np.log(f[k - 1]))))


def phase_noise_dbc(timing_psd, carrier=F_RING):
    """Single-sideband phase noise in dBc/Hz of a clock at `carrier` from its one-sided timing
    PSD in s^2/Hz: L = (2 pi carrier)^2 S_t / 2."""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(timing_psd, float) / 2)


def cycle_points(isf, count=INSTANTS):
    """Instants over the last whole cycle of the ISF's reference run and the ring node voltages
    at each, as (instants, points)."""
    period, edges, reference = isf["period"], isf["edges"], isf["reference"]
    instants = cycle_instants(edges, reference["scale"][-1], period, count)
    points = [{node: float(np.interp(time, reference["scale"], reference[node])) for node in RING_NODES}
              for time in instants]
    return instants, points


def isf_weights(coefficients, edges, instants, period):
    """ISF of every ring node at each instant, from its own phase, as a list of dicts."""
    weights = []
    for time in instants:
        phases = node_phases(edges, time, period)
        weights.append({node: float(isf_value(coefficients, [phases[node]])[0]) for node in RING_NODES})
    return weights


def point_noise(header, netlist, run, vdd, band, vint, vprop, points, weights):
    """ring_noise_deck in folder run: the noise frequencies, each point's device noise by case (as
    combine_ring takes them) and the tail bias transfers."""
    os.makedirs(run, exist_ok=True)
    for name in os.listdir(run):
        if name.endswith(".raw"):
            os.remove(os.path.join(run, name))
    log = ngspice.run(ring_noise_deck(header, netlist, vdd, band, vint, vprop, points, weights), run, "noise")
    found = ngspice.measures(log)
    transfers = [found.get(f"bias_transfer_{index}") for index in range(len(points))]
    if any(value is None for value in transfers):
        raise ngspice.SimulationError("a tail bias transfer was not measured")
    runs, f = [], None
    for index in range(len(points)):
        run_devices = {}
        for case in ("p", "n", "both", "isf"):
            vectors = read_raw(os.path.join(run, f"point{index}_{case}.raw"))
            f = vectors["frequency"] if f is None else f
            run_devices[case] = device_noise(vectors)
        runs.append(run_devices)
    for name in os.listdir(run):
        if name.endswith(".raw"):
            os.remove(os.path.join(run, name))
    return f, runs, transfers


def ring_noise(header, netlist, folder, vdd, band, vint, vprop, kicked=None):
    """Free-running ring timing noise from the ISF by charge kicks and .noise at points of the
    cycle. The kicks go into p0 and n0 only: the other six nodes are given the same ISF against
    their own crossings, since the four cells and their loads are alike. `kicked`, where given, is
    the netlist of the kick transients (the same circuit with parallel devices merged); the .noise
    runs take `netlist`, whose devices they name. Returns a dict: f, timing (s^2/Hz), white and
    flicker rate parts, flicker corner, phase noise at 1 MHz (dBc/Hz at 800 MHz) and the ISF
    measurement."""
    isf = measure_isf(header, kicked or netlist, os.path.join(folder, "isf"), vdd, band, vint, vprop)
    instants, points = cycle_points(isf)
    weights = isf_weights(isf["coefficients"], isf["edges"], instants, isf["period"])
    cells, devices = ring_cells(netlist)
    f, runs, transfers = point_noise(header, netlist, os.path.join(folder, "points"), vdd, band, vint, vprop,
                                     points, weights)
    white, flicker, check, parts = combine_ring(cells, devices, weights, runs, transfers)
    if not 0.9 < check < 1.1:
        raise ngspice.SimulationError(f"the cell-device noise rebuilt from unit weights is {check:.3f} of the "
                                      f"noise with ISF weights: the sign model of the devices does not hold")
    timing = (white + flicker) / (2 * np.pi * f) ** 2
    at_1mhz = float(np.exp(np.interp(np.log(1e6), np.log(f), np.log(timing))))
    return {"f": f, "timing": timing, "white": white, "flicker": flicker,
            "corner": flicker_corner(f, white, flicker), "check": check,
            "phase_noise_1mhz": float(phase_noise_dbc(at_1mhz)), "isf": isf, "instants": instants,
            "weights": weights, "bias_transfers": transfers, "parts": parts,
            "groups": {device: devices.get(_instance(device), (None, None))[1] for device in parts}}


def _split(vectors):
    """Flicker and other parts of the total output noise power of a noise plot."""
    devices = device_noise(vectors)
    flicker = sum(part[0] for part in devices.values())
    other = sum(part[1] for part in devices.values())
    return vectors["frequency"], flicker, other


def _bits(vdd, code):
    return "\n".join(f"vc{k} c{k} 0 {vdd if code >> k & 1 else 0}" for k in range(6))


def _bias_lines(vdd):
    return f"""vsupply vdd 0 {vdd}
xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd 0 bias
* bias outputs that feed no block of this deck are loaded by nmos diodes as in the loop
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.3 m=2
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1"""


def _noise_runs(outputs):
    lines = []
    for name, output in outputs:
        lines += [f"noise {output} vnoise_input {NOISE_SWEEP} 1", "setplot previous", f"write {name}.raw",
                  "destroy all"]
    return "\n".join(lines)


def pump_deck(header, netlist, vdd, vint, vprop, code):
    """Output current noise of both pumps at the trimmed code with UP and DN both steered to the
    output, as during the reset overlap in lock; outputs held at the locked controls."""
    middle = 0.264 * vdd
    return f"""* pump output noise with both switches on
.include {header}
.include {netlist}
{_bias_lines(vdd)}
xdlf ib_lf ib_lf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
{_bits(vdd, code)}
von on 0 {vdd}
voff off 0 0
xcpp on off on off c0 c1 c2 c3 c4 c5 prop_out vref ib_cpp vdd 0 cp_prop
xcpi on off on off c0 c1 c2 c3 c4 c5 int_out ib_cpi vdd 0 cp_int
vref vref 0 {middle:.6g}
vhold_prop prop_out 0 {vprop:.6g}
vhold_int int_out 0 {vint:.6g}
hsense_prop sense_prop 0 vhold_prop 1
hsense_int sense_int 0 vhold_int 1
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
.options itl1=500 itl6=500
.control
set num_threads=1
set filetype=binary
{_noise_runs([("prop", "v(sense_prop)"), ("int", "v(sense_int)")])}
.endc
.end
"""


def filter_deck(header, netlist, vdd, vint, code):
    """Noise voltage at vprop with the loop open (Rp to the vref follower, Cp, the proportional
    pump idle with its currents steered into vref, the ring's proportional gates as load), and
    the impedance of the node."""
    return f"""* loop filter noise at vprop
.include {header}
.include {netlist}
{_bias_lines(vdd)}
xdcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
{_bits(vdd, code)}
von on 0 {vdd}
voff off 0 0
vhold_int vint 0 {vint:.6g}
vforce force 0 0
vselect0 select0 0 0
vselect1 select1 0 0
xlf vint vprop vref force select0 select1 0 ib_lf vdd 0 loop_filter
xcpp off on off on c0 c1 c2 c3 c4 c5 vprop vref ib_cpp vdd 0 cp_prop
xgates vdd vprop vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 m=32
cw_vprop vprop 0 10f
cw_vref vref 0 10f
iprobe 0 vprop dc 0 ac 0
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
.control
set num_threads=1
set filetype=binary
{_noise_runs([("vprop", "v(vprop)")])}
alter @iprobe[acmag] = 1
ac {NOISE_SWEEP}
let impedance = mag(v(vprop))
wrdata impedance.txt impedance
.endc
.end
"""


def overlap_deck(header, netlist, vdd):
    """PFD with equal reference and divider edges through kit buffers, for its reset overlap."""
    period = 1 / F_REF
    return f"""* pfd reset overlap in lock
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vreference_source reference_source 0 pulse(0 {vdd} 5n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
vdivider_source divider_source 0 pulse(0 {vdd} 5n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
xreference reference_source 0 0 vdd vdd reference sky130_fd_sc_hd__buf_2
xdivider divider_source 0 0 vdd vdd divider sky130_fd_sc_hd__buf_2
xpfd reference divider vdd up upb dn dnb vdd 0 pfd
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
.options method=trap
.control
set num_threads=1
tran 5p {4 * period:.6g}
wrdata pfd.txt v(up) v(dn)
.endc
.end
"""


def stage_decks(header, netlist, vdd):
    """A kit inverter driven by another and loaded by an inv_4: a transient for the slopes of its
    input and output edges, and its noise referred to its input, held where the output sits at
    half the supply."""
    transient = f"""* kit inverter stage, edge slopes
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vsource source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rsource source drive 50
xdriver drive 0 0 vdd vdd stage_in sky130_fd_sc_hd__inv_1
xstage stage_in 0 0 vdd vdd stage_out sky130_fd_sc_hd__inv_1
xload stage_out 0 0 vdd vdd load_out {STAGE_LOAD}
.options method=trap
.control
set num_threads=1
tran 1p 9n
wrdata stage.txt v(stage_in) v(stage_out)
.endc
.end
"""
    noise = f"""* kit inverter stage, noise at its switching point
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vstage stage_in 0 dc 0 ac 1
xstage stage_in 0 0 vdd vdd stage_out sky130_fd_sc_hd__inv_1
xload stage_out 0 0 vdd vdd load_out {STAGE_LOAD}
.control
set num_threads=1
set filetype=binary
dc vstage 0 {vdd} 1m
meas dc switching_point when v(stage_out)={vdd / 2} fall=1
alter vstage dc = $&switching_point
echo "stage_input = $&switching_point"
noise v(stage_out) vstage dec 10 1k 10g 1
setplot previous
write stage.raw
destroy all
.endc
.end
"""
    return transient, noise


def measure_overlap(header, netlist, folder, vdd):
    """Mean width of the PFD's UP and DN pulses with equal input edges, in seconds."""
    ngspice.run(overlap_deck(header, netlist, vdd), folder, "pfd")
    data = ngspice.read_columns(os.path.join(folder, "pfd.txt"), ["up", "dn"])
    widths = []
    for name in ("up", "dn"):
        rises = measure.edge_times(data["scale"], data[name], vdd / 2, True)
        falls = measure.edge_times(data["scale"], data[name], vdd / 2, False)
        rises = rises[rises > 1 / F_REF]
        pairs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
        if len(pairs) < 2:
            raise ngspice.SimulationError(f"pfd run: fewer than two {name} pulses")
        widths.append(np.mean(pairs))
    return float(np.mean(widths))


def _slope(t, v, level):
    slopes = []
    for rising in (True, False):
        edge = measure.edge_times(t, v, level, rising)[-1]
        window = (t > edge - 5e-12) & (t < edge + 5e-12)
        if np.count_nonzero(window) < 3:
            raise ngspice.SimulationError("too few samples across an edge")
        slopes.append(abs(np.polyfit(t[window], v[window], 1)[0]))
    return float(np.mean(slopes))


def reference_noise(header, netlist, folder, vdd):
    """Timing noise at the PFD input from the reference buffer, PFD and divider, s^2/Hz: an
    estimate from one kit inverter stage (inv_1 loaded by an inv_4) taken REFERENCE_STAGES times.
    The stage's noise referred to its input, held at the switching point, over the slope of the
    input edge is a delay noise. Its flicker part moves the delay slowly. Its white part, taken
    over the bandwidth 1/(2 t_edge) of an edge that lasts t_edge = vdd / output slope, is a
    per-edge variance sampled once a reference period and so spread over 0 to F_REF/2."""
    transient, noise = stage_decks(header, netlist, vdd)
    ngspice.run(transient, folder, "stage_edge")
    data = ngspice.read_columns(os.path.join(folder, "stage.txt"), ["input", "output"])
    slope_in = _slope(data["scale"], data["input"], vdd / 2)
    slope_out = _slope(data["scale"], data["output"], vdd / 2)
    raw = os.path.join(folder, "stage.raw")
    if os.path.exists(raw):
        os.remove(raw)
    log = ngspice.run(noise, folder, "stage_noise")
    if "stage_input" not in ngspice.measures(log):
        raise ngspice.SimulationError("the inverter's switching point was not found")
    vectors = read_raw(raw)
    f, flicker, other = _split(vectors)
    referred = (vectors["inoise_spectrum"] / vectors["onoise_spectrum"]) ** 2
    flicker_in, white_in = flicker * referred, float(np.min(other * referred))
    edge_variance = white_in * slope_out / (2 * vdd) / slope_in ** 2
    white = REFERENCE_STAGES * 2 * edge_variance / F_REF
    timing = REFERENCE_STAGES * flicker_in / slope_in ** 2 + white
    return f, timing, {"slope": slope_in, "edge_rms": float(np.sqrt(edge_variance)), "white": white}


def _groups(f, parts, frequency, named=None):
    """Ring timing-rate noise at one frequency summed by device group, (white, flicker) each,
    largest first: the group that `named` gives a device of the vco, else its instance name
    without unit numbers."""
    groups = {}
    for device, (white, flicker) in parts.items():
        name = (named or {}).get(device)
        if name is None:
            words = device.split(".")
            name = ".".join(re.sub(r"_?\d+$", "", word) for word in words[1:-1]) or device
        values = [float(np.interp(np.log(frequency), np.log(f), np.broadcast_to(part, np.shape(f))))
                  for part in (white, flicker)]
        groups[name] = [a + b for a, b in zip(groups.get(name, [0.0, 0.0]), values)]
    return dict(sorted(groups.items(), key=lambda item: -sum(item[1]))[:12])


def _on_band(f, values, grid):
    """values over f moved onto grid by log-log interpolation."""
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(values)))


def sources(header, netlist, folder, vdd, band, vint, vprop, code, overlap=None):
    """Noise sources of the loop at its locked controls, one-sided, keyed as the loop model's
    transfers: "vco" free-running ring timing (s^2/Hz), "vprop" noise voltage in series with Rp
    (V^2/Hz), "i_prop" and "i_int" pump output current noise averaged over the reference period
    in lock (A^2/Hz), "ref" timing at the PFD input (s^2/Hz). Each is a pair (f, psd) over GRID.
    The vprop source is the node's open-loop noise with the ripple pole taken out, since the loop
    model filters it again. overlap is the PFD reset overlap in seconds; when None it is measured.
    The details (ISF, corner, checks) are written to noise.json in folder. All are estimates. The
    four parts are independent and may run side by side, each in its own folders, as the model
    bench runs them: ring_noise, pump_noise, vprop_noise and reference_noise, then finish_sources."""
    os.makedirs(folder, exist_ok=True)
    ring = ring_noise(header, netlist, os.path.join(folder, "ring"), vdd, band, vint, vprop)
    pump_part = pump_noise(header, netlist, folder, vdd, vint, vprop, code, overlap)
    vprop_part = vprop_noise(header, netlist, os.path.join(folder, "filter"), vdd, vint, code)
    reference_part = reference_noise(header, netlist, os.path.join(folder, "reference"), vdd)
    return finish_sources(folder, ring, pump_part, vprop_part, reference_part)


def pump_noise(header, netlist, folder, vdd, vint, vprop, code, overlap=None):
    """Gated pump output noise over GRID, {"i_prop": psd, "i_int": psd}, and the overlap used, which is
    measured in folder/pfd where it is None."""
    run = os.path.join(folder, "pumps")
    os.makedirs(run, exist_ok=True)
    for name in ("prop.raw", "int.raw"):
        if os.path.exists(os.path.join(run, name)):
            os.remove(os.path.join(run, name))
    ngspice.run(pump_deck(header, netlist, vdd, vint, vprop, code), run, "pumps")
    if overlap is None:
        overlap = measure_overlap(header, netlist, os.path.join(folder, "pfd"), vdd)
    if not 0 < overlap < 1 / F_REF:
        raise ValueError(f"overlap {overlap} s is not inside one reference period")
    share = overlap * F_REF
    pumps = {}
    for key, name in (("i_prop", "prop"), ("i_int", "int")):
        f, flicker, other = _split(read_raw(os.path.join(run, f"{name}.raw")))
        # white noise gated on for a share d of the period keeps d of its power, slow noise d squared
        pumps[key] = _on_band(f, share * other + share ** 2 * flicker, GRID)
    return pumps, overlap


def vprop_noise(header, netlist, run, vdd, vint, code):
    """Noise in series with Rp over GRID, and the node impedance's record."""
    os.makedirs(run, exist_ok=True)
    if os.path.exists(os.path.join(run, "vprop.raw")):
        os.remove(os.path.join(run, "vprop.raw"))
    ngspice.run(filter_deck(header, netlist, vdd, vint, code), run, "filter")
    f, flicker, other = _split(read_raw(os.path.join(run, "vprop.raw")))
    impedance = ngspice.read_columns(os.path.join(run, "impedance.txt"), ["z"])
    if impedance["scale"].size != f.size or np.any(np.abs(impedance["scale"] / f - 1) > 1e-6):
        raise ngspice.SimulationError("the impedance and noise runs of the filter have different frequencies")
    # the loop model injects vprop noise in series with Rp, ahead of the ripple pole, so the node's
    # noise is referred back through the node impedance against its low-frequency value
    series = (flicker + other) * (impedance["z"][0] / impedance["z"]) ** 2
    return _on_band(f, series, GRID), impedance


def finish_sources(folder, ring, pump_part, vprop_part, reference_part):
    """sources() from the results of ring_noise, pump_noise, vprop_noise and reference_noise."""
    os.makedirs(folder, exist_ok=True)
    pumps, overlap = pump_part
    vprop_psd, impedance = vprop_part
    f, reference, details = reference_part
    grid = GRID
    reference_psd = _on_band(f, reference, grid)

    found = {"vco": (grid, _on_band(ring["f"], ring["timing"], grid)), "vprop": (grid, vprop_psd),
             "i_prop": (grid, pumps["i_prop"]),
             "i_int": (grid, pumps["i_int"]), "ref": (grid, reference_psd)}
    isf = ring["isf"]
    summary = {
        "ring_phase_noise_1mhz_dbc": ring["phase_noise_1mhz"], "ring_flicker_corner_hz": ring["corner"],
        "ring_period_s": isf["period"], "node_capacitance_f": isf["capacitance"], "node_swing_v": isf["swing"],
        "kick_charge_c": isf["charge"], "kick_share_of_swing": KICK_SHARE, "kicks": len(isf["phases"]),
        "isf_rms_s_per_c": isf["rms"], "isf_mean_s_per_c": float(isf["coefficients"][0]),
        "isf_fit_residual": isf["residual"], "isf_p_n_difference": isf["symmetry"],
        "half_kick_difference": isf["linearity"], "device_sign_check": ring["check"],
        "isf_coefficients": [float(c) for c in isf["coefficients"]],
        "kick_phases": [float(p) for p in isf["phases"]], "kick_nodes": isf["nodes"],
        "kick_sensitivity_s_per_c": [float(s) for s in isf["sensitivity"]],
        "overlap_s": overlap, "reference_stage_edge_rms_s": details["edge_rms"],
        "reference_stage_slope_v_per_s": details["slope"],
        "psd_at_1mhz": {name: float(_on_band(f_, psd, np.array([1e6]))[0]) for name, (f_, psd) in found.items()},
        "ring_rate_at_1mhz_by_group": _groups(ring["f"], ring["parts"], 1e6, ring.get("groups")),
        "vprop_series_resistance_ohm": float(impedance["z"][0]),
    }
    with open(os.path.join(folder, "noise.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    return found


def _transfer_table(transfers, grid, sources_found):
    """|H|^2 of every transfer over grid. transfers is a function of a frequency array that gives
    the dict of transfers, a pair (f, dict) or a dict of arrays over each source's own frequencies."""
    if callable(transfers):
        table = {name: np.abs(np.asarray(h)) ** 2 for name, h in transfers(grid).items()}
    elif isinstance(transfers, tuple) and len(transfers) == 2:
        f, given = transfers
        table = {name: _power_on(name, f, h, grid) for name, h in given.items()}
    elif isinstance(transfers, dict):
        table = {}
        for name, h in transfers.items():
            if name not in sources_found:
                raise ValueError(f"transfer {name} has no source")
            table[name] = _power_on(name, sources_found[name][0], h, grid)
    else:
        raise ValueError("transfers must be a function of frequency, a pair (f, dict) or a dict of arrays")
    for name, power in table.items():
        if power.shape != grid.shape or not np.all(np.isfinite(power)):
            raise ValueError(f"transfer {name}: {power.shape} values or values that are not finite")
    return table


def _power_on(name, f, h, grid):
    f, power = np.asarray(f, float), np.abs(np.asarray(h)) ** 2
    if f.ndim != 1 or f.shape != power.shape:
        raise ValueError(f"transfer {name}: {power.shape} values over {f.shape} frequencies")
    if f[0] > grid[0] * (1 + 1e-9) or f[-1] < grid[-1] * (1 - 1e-9):
        raise ValueError(f"transfer {name} spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise ValueError(f"transfer {name}: a gain that is zero or not finite")
    return _on_band(f, power, np.clip(grid, f[0], f[-1]))


def _source_on(name, pair, grid):
    try:
        f, psd = (np.asarray(x, float) for x in pair)
    except (TypeError, ValueError):
        raise ValueError(f"source {name}: not a pair of arrays (f, psd)")
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise ValueError(f"source {name}: f and psd of shapes {f.shape} and {psd.shape}")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError(f"source {name}: frequencies not rising or a psd that is not finite and positive")
    if f[0] > grid[0] * (1 + 1e-9) or f[-1] < grid[-1] * (1 - 1e-9):
        raise ValueError(f"source {name} spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    return _on_band(f, psd, np.clip(grid, f[0], f[-1]))


def output_noise(transfers, sources_found, f):
    """Output timing PSD of each source, |H|^2 S in s^2/Hz, over the frequencies f. Every transfer
    needs its source and every source its transfer."""
    grid = np.asarray(f, float)
    table = _transfer_table(transfers, grid, sources_found)
    if set(table) != set(sources_found):
        missing = sorted(set(table) ^ set(sources_found))
        raise ValueError(f"sources and transfers do not match: {', '.join(missing)}")
    return {name: table[name] * _source_on(name, sources_found[name], grid) for name in table}


def jitter(transfers, sources_found, f_low=10e3, f_high=25e6, points=2000):
    """Integrated output timing jitter from f_low to f_high, in seconds rms, in all and by source:
    sigma^2 = integral of |H(f)|^2 S(f) df over the band, one-sided PSDs, on a grid of `points`
    frequencies spaced evenly in log f. transfers is a function of a frequency array giving the
    dict of the loop model's transfers, a pair (f, dict), or a dict of arrays over each source's
    own frequencies; sources_found is the dict of sources()."""
    if not 0 < f_low < f_high:
        raise ValueError(f"band {f_low} to {f_high} Hz")
    grid = np.geomspace(f_low, f_high, points)
    parts = output_noise(transfers, sources_found, grid)
    variances = {name: float(np.trapezoid(psd, grid)) for name, psd in parts.items()}
    return float(np.sqrt(sum(variances.values()))), {name: float(np.sqrt(v)) for name, v in variances.items()}


def phase_noise_table(transfers, sources_found, f, carrier=F_RING):
    """Output phase noise by source and in all, dBc/Hz at the carrier, as columns for a CSV file."""
    parts = output_noise(transfers, sources_found, f)
    table = {"offset_hz": np.asarray(f, float)}
    for name, psd in parts.items():
        table[name] = phase_noise_dbc(psd, carrier)
    table["total"] = phase_noise_dbc(sum(parts.values()), carrier)
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, delimiter=",", header=",".join(names), comments="", fmt="%.6g")
