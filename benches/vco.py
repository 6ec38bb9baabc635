import csv
import json
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import kit, measure, netlist as netlists, ngspice  # noqa: E402
from nutclk.bench import environment, window  # noqa: E402

BANDS = range(16)
SWEEP_BAND = 8
F_TARGET = 800e6
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 5
COUNT_CYCLES = 9
LEAST_CYCLES = 6
LEAST_SWING = 0.05
BALANCE = 1e-3
GAIN_FILE = "gain.txt"
STAGES = 4
INJECTED = (0, 2)
INJECTION = 1e-6
NEXT_BAND_PERIOD = 0.85
PROBE_PERIOD = 2.5e-9
SWEEP_FINE = 0.1
SWEEP_COARSE = 0.2
DEVICE = "@m.xvco.{path}.m{model}[{name}]"
# the integral load devices of stage 0, on p0 and on n0
SIDES = {"a": "p0", "b": "n0"}
OPERATING = ("vgs", "vds", "vth", "vdsat")
REGIONS = ("linear", "saturation", "cutoff")
SUPPLIES = (1.71, 1.89)
# chains: the points of a band in one transient, the controls stepped between them. The band's tail
# gates, fed from the bias through small switches, take some ten cycles to settle from the start, so
# the first point's stretch only sets the time step and a chain reads that point again at its end;
# each point skips CHAIN_SETTLE cycles after its step. A tuning table so run read within 0.042% of
# one after 40 cycles of start-up (tt, design failures, "Vco bench CPU").
CHAIN_START = 6
CHAIN_FIRST = 5
CHAIN_FIRST_LEAST = 3
CHAIN_SETTLE = 2
CHAIN_COUNT = 3
CHAIN_LEAST = 2
CHAIN_MARGIN = 1.2
CHAIN_GROWTH = 1.1
CHAIN_RETRIES = 2
COLD_CORNER = "ss_cold"
COLD_BANDS = (0, 15)


class BenchError(RuntimeError):
    pass


def defined(text, name):
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", text, re.I | re.M) is not None


def probes(netlist):
    """Probe of each operating figure of the integral load devices of SIDES, found by their
    connections in subcircuit vco (flat as extracted, or in its delay cells as drawn in the
    schematic): {side: {figure: probe}}."""
    try:
        found = netlists.devices(open(netlist, errors="replace").read(), "vco")
        chosen = {side: netlists.control_device(found, "vint", node) for side, node in SIDES.items()}
    except ValueError as failure:
        raise BenchError(f"{netlist}: {failure}") from None
    return {side: {name: DEVICE.format(path=device.path, model=device.model, name=name) for name in OPERATING}
            for side, device in chosen.items()}


def saved(netlist):
    return ["v(p0)", "v(n0)", "i(vring)"] + [probe for side in probes(netlist).values() for probe in side.values()]


def circuit(header, netlist, vdd, loaded=True, includes=(), bank_supply=False, divider_load=True):
    """The ring with its bias, buffer bank and loads; `includes` are netlists beside the cell netlist;
    `bank_supply` gives the bank a source of its own, vbank, for its power; without `divider_load` clkdiv
    keeps only its wire, for a deck that puts the prescaler itself there."""
    text = "".join(open(path, errors="replace").read() for path in (netlist, *includes))
    if not defined(text, "vco"):
        raise BenchError(f"{netlist} defines no subcircuit vco")
    lines = ["* vco with its buffers and bias", f".include {header}", f".include {netlist}",
             *[f".include {path}" for path in includes]]
    for name in ("bias", "sky130_fd_sc_hd__inv_4") + (("cml2cmos",) if loaded else ()):
        if not defined(text, name):
            raise BenchError(f"{netlist} defines no subcircuit {name}")
    low, middle, high = window(vdd)
    lines += [
        f"vsupply vdd 0 {vdd}",
        f"vring vdd_ring 0 {vdd}",
        f"vint vint 0 {middle:.6g}",
        f"vprop vprop 0 {middle:.6g}",
        *[f"vb{k} b{k} 0 0" for k in range(4)],
        "xbias ib_vco ib_buf ib_cpp ib_cpi ib_lf vdd 0 bias",
        "xvco vint vprop b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 ib_vco vdd_ring 0 vco",
        "* the other bias outputs feed nmos diodes as in the loop",
        "xdcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xdcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xdlf ib_lf ib_lf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
    ]
    if not loaded:
        lines.append("* no buffers: the operating point does not depend on their gates")
        lines.append("xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1")
        return "\n".join(lines) + "\n"
    bank = "vdd_bank" if bank_supply else "vdd"
    if bank_supply:
        lines.append(f"vbank vdd_bank 0 {vdd}")
    lines += [
        f"xbuf p0 p1 p2 p3 n0 n1 n2 n3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkdiv ib_buf {bank} 0 cml2cmos",
        "* each phase drives two inv_4 and 5 fF, the ninth buffer the prescaler",
        *[f"xl{k}a clk{k} 0 0 vdd vdd o{k}a sky130_fd_sc_hd__inv_4\n"
          f"xl{k}b clk{k} 0 0 vdd vdd o{k}b sky130_fd_sc_hd__inv_4\ncl{k} clk{k} 0 5f" for k in range(8)],
        *(["xldiv clkdiv 0 0 vdd vdd odiv sky130_fd_sc_hd__inv_4"] if divider_load else []),
        "cldiv clkdiv 0 5f",
    ]
    return "\n".join(lines) + "\n"


def band_lines(vdd, band):
    return [f"alter vb{k} dc={vdd if band >> k & 1 else 0}" for k in range(4)]


def transient_block(name, estimate, first_of_band, saves, stored=None, lengthen=0):
    """One transient at the present settings. `estimate` holds the control lines that set the
    period estimate $period before the run (none: the last run's measured period stands), so the
    step stays near a fiftieth of a cycle and the record holds about COUNT_CYCLES cycles after
    SETTLE_CYCLES of start-up. A run that caught too few cycles is repeated with the period it
    measured. `saves` are the vectors written; `stored` names a variable that keeps the measured
    period for later estimates. With `lengthen`, a record that crossed zero at least once but too
    few times to measure a period (a ring far slower than its estimate) is run again up to
    `lengthen` times, each with the period that its crossings give, so that its record holds more
    cycles; a record so lengthened is then run once more at its measured period."""
    lines = list(estimate)
    run = [
        f"let tmax = $period/{STEPS_PER_CYCLE}",
        f"let tstart = {SETTLE_CYCLES}*$period",
        f"let tstop = tstart+{COUNT_CYCLES}*$period",
        "tran $&tmax $&tstop $&tstart $&tmax",
        f"wrdata {name}.txt {' '.join(saves)}",
    ]
    count = [
        "let diff = v(p0)-v(n0)",
        "let count = length(diff)",
        "let last = count-1",
        "let before = count-2",
        "let side = diff/(abs(diff)+1e-12)",
        "let flips = abs(side[1,$&last]-side[0,$&before])",
        "let crossings = mean(flips)*last/2",
    ]
    lines += run + count
    rerun = f"crossings < {2 * LEAST_CYCLES + 2}"
    if lengthen:
        lines += [
            "set retries = 0",
            f"while crossings > 0.5 & crossings < 6.5 & $retries < {int(lengthen)}",
            "let longer = 2*(time[$&last]-time[0])/crossings",
            'set period = "$&longer"',
            *run,
            *count,
            "let retried = $retries+1",
            'set retries = "$&retried"',
            "end",
        ]
        rerun += " | $retries > 0"
    lines += [
        "let amplitude = vecmax(abs(diff))",
        "if crossings > 6",
        "if amplitude > 0.02",
        "let measured = 2*(time[$&last]-time[0])/crossings",
        'set period = "$&measured"',
        f"if {rerun}",
        *run,
        "end",
        "end",
        "end",
    ]
    if first_of_band:
        lines += ['set bandperiod = "$period"']
    if stored:
        lines += [f'set {stored} = "$period"']
    lines += ["destroy all"]
    return lines


def estimate_lines(hint, next_band, extrapolate, trend):
    """Period estimate of a run: a hint; else, in a table of bands, the trend of the earlier bands
    (`trend` = (a, b, c): this band's last period times the ratio b/c of the same two points a band
    earlier, or this band's first point from the two bands before it; or (a,): a stored period, the
    probe's at the first band's middle level); else a new band starts from
    the first point of the last band, a little shorter, and the third point of a band extrapolates
    the ratio of the first two twice, because the frequency falls faster toward vhi."""
    if hint is not None:
        return [f"set period = {hint:.6g}"]
    if trend is not None:
        return [f"let estimate = {'*'.join('$' + name for name in trend[:2])}"
                + "".join(f"/${name}" for name in trend[2:]), 'set period = "$&estimate"']
    if next_band:
        return ["let shorter = $bandperiod*" + str(NEXT_BAND_PERIOD), 'set period = "$&shorter"']
    if extrapolate:
        return ["let longer = $period*($period/$bandperiod)^2", 'set period = "$&longer"']
    return []


# klu: the same frequencies as the default solver to every printed digit over a band table at tt, for
# about a fifth less cpu (ring bench, by hand)
def deck(header, netlist, vdd, points, hints, extrapolated=(), trend=False, includes=(), lengthen=0, chain=False,
         breaks=(), growth=None, start=CHAIN_START, again=True):
    """points: (name, band, vint, vprop) in run order; hints: period estimates by name;
    extrapolated: names of points whose estimate extends the trend of their band; trend: the
    points are a table of bands with the same levels in the same order after a hinted probe at the
    first band's middle level, and each estimate from the second band on follows the measured
    periods of the bands before it; includes: netlists beside the cell netlist; lengthen: retries
    of a record with too few crossings (transient_block). With `chain`, the points of a band run
    as chains (chains, chain_block): a chain's first point as without it, the others after it in
    the same transient; `breaks` names points that start a chain of their own and `growth` gives a
    point's estimate as a factor on the one before it (CHAIN_GROWTH where not given); `start` is
    the start-up of a chain's first point in its cycles; with `again` a chain of more than one
    point returns to its first point's levels at its end, where that point is read (chain_records)."""
    saves = saved(netlist)
    lines = [circuit(header, netlist, vdd, includes=includes), f".ic v(p0)={vdd} v(n0)={vdd - 0.6}",
             ".options method=trap klu", ".control", "set num_threads=1", f"set period = {PROBE_PERIOD}",
             f"set bandperiod = {PROBE_PERIOD}", "save " + " ".join(saves + (["v(vint)", "v(vprop)"] if chain else []))]
    band, order, position = None, [], 0
    groups = chains(points, hints, trend, breaks) if chain else [[point] for point in points]
    for group in groups:
        name, point_band, vint, vprop = group[0]
        next_band = band is not None and point_band != band
        first_of_band = point_band != band
        if point_band != band:
            lines += band_lines(vdd, point_band)
            band = point_band
            order.append(band)
            position = 0
        else:
            position += 1
        stored, known = None, None
        if trend and name in hints:
            position -= 1
        elif trend:
            stored = f"t{band}_{position}"
            earlier = order[-2] if len(order) > 1 else None
            if earlier is None and position == 1:
                known = ("bandperiod",)
            elif earlier is not None and position > 0:
                known = (f"t{band}_{position - 1}", f"t{earlier}_{position}", f"t{earlier}_{position - 1}")
            elif len(order) > 2 and position == 0:
                known = (f"t{earlier}_0", f"t{earlier}_0", f"t{order[-3]}_0")
        estimate = estimate_lines(hints.get(name), next_band, name in extrapolated, known)
        if not chain:
            lines += [f"alter vint dc={vint:.6g}", f"alter vprop dc={vprop:.6g}"]
            lines += transient_block(name, estimate, first_of_band, saves, stored, lengthen)
            continue
        later, names = [], [stored]
        for index, (later_name, _, _, _) in enumerate(group[1:], 1):
            if later_name in hints:
                later.append(f"{hints[later_name]:.6g}")
            elif trend and len(order) > 1:
                later.append(f"$e0 * $t{order[-2]}_{position + index} / $t{order[-2]}_{position}")
            elif trend and index == 1:
                later.append("$bandperiod")
            else:
                later.append(f"$e{index - 1} * {(growth or {}).get(later_name, CHAIN_GROWTH):.6g}")
            names.append(f"t{band}_{position + index}" if stored else None)
        position += len(group) - 1
        levels = [(vint, vprop)] + [(v, p) for _, _, v, p in group[1:]]
        if again and len(group) > 1:
            levels.append((vint, vprop))
            later.append("$e0")
            names.append(None)
        lines += chain_block(chain_file(group), levels, estimate, later, first_of_band, saves, names, start)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chains(points, hints, trend, breaks=()):
    """The points in run order split into chains: a new chain at every band, at a hinted probe of a
    band table (trend) and at every name in `breaks`."""
    groups = []
    for point in points:
        name, band = point[0], point[1]
        if (not groups or band != groups[-1][-1][1] or name in breaks
                or (trend and (name in hints or groups[-1][0][0] in hints))):
            groups.append([point])
        else:
            groups[-1].append(point)
    return groups


def chain_file(group):
    return f"chain_{group[0][0]}"


def chain_block(name, levels, estimate, later, first_of_band, saves, stored, start=CHAIN_START):
    """One transient through the chain's (vint, vprop) `levels` (a chain that reads its first point
    again ends at its levels): the first stretch with `start` cycles of start-up and CHAIN_FIRST
    counted at the period that `estimate` sets, each later one for
    CHAIN_SETTLE + CHAIN_COUNT cycles at its estimate (`later`, expressions of the first one's $e0,
    the one before it and the table's stored periods) times CHAIN_MARGIN, the time step a fiftieth
    of the first point's period, which is the shortest of the chain. The record, with v(vint) and
    v(vprop), goes to one file. Where a point caught too few crossings the chain is run again, up to
    CHAIN_RETRIES times, at the periods it measured. `stored` names a variable for each point's
    measured period (or None); the last point's period stands for the next estimate. Values pass
    between runs as variables, since each run's vectors belong to its own plot."""
    count = len(levels)

    def keep(vector, expression):
        return [f"let {vector} = {expression}", f'set {vector} = "$&{vector}"']

    lines = list(estimate) + keep("e0", "$period")
    for index, expression in enumerate(later, 1):
        lines += keep(f"e{index}", expression)
    run = keep("tmax", f"$e0 / {STEPS_PER_CYCLE}") + keep("s0", f"{start} * $e0")
    run += keep("b0", f"$s0 + {CHAIN_FIRST} * $e0")
    for index in range(1, count):
        run += keep(f"b{index}", f"$b{index - 1} + {(CHAIN_SETTLE + CHAIN_COUNT) * CHAIN_MARGIN:.6g} * $e{index}")
    for source, side in (("vint", 0), ("vprop", 1)):
        values = []
        for index, level in enumerate(levels):
            values += ["0" if index == 0 else f"$b{index - 1} + $tmax", f"{level[side]:.6g}", f"$b{index}",
                       f"{level[side]:.6g}"]
        values = values[:-2]
        run += [f"let w{source} = vector({len(values)})"]
        run += [f"let w{source}[{k}] = {value}" for k, value in enumerate(values)]
        run += [f"alter {source} dc={levels[0][side]:.6g}", f"alter @{source}[pwl] = w{source}"]
    run += [f"tran $tmax $b{count - 1} $s0 $tmax",
            f"wrdata {name}.txt {' '.join(saves)} v(vint) v(vprop)",
            "let diff = v(p0)-v(n0)",
            "let samples = length(diff)",
            "let last = samples-1",
            "let before = samples-2",
            "let side = diff/(abs(diff)+1e-12)",
            "let flips = abs(side[1,$&last]-side[0,$&before])",
            "let swing = vecmax(diff) - vecmin(diff)",
            "let at = time[1,$&last]"]
    short = []
    for index in range(count):
        start = "$s0" if index == 0 else f"$b{index - 1}"
        least = 2 * CHAIN_FIRST_LEAST + 2 if index == 0 else 2 * (CHAIN_SETTLE + CHAIN_LEAST + 1)
        # sign changes in the stretch, and the period from the first and last of them
        run += [f"let f{index} = (flips gt 1)*(at gt {start})*(at le $b{index})",
                f"let c{index} = mean(f{index})*last",
                f"let m{index} = 2*(vecmax(at*f{index}) - vecmin(at*f{index} + 1 - f{index}))/(c{index} - 1 + 1e-3)"]
        short.append(f"(c{index} lt {least})")
    run += [f"let redo = (swing gt 0.04)*({'+'.join(short)})",
            f'echo "{name} crossings {" ".join(f"$&c{index}" for index in range(count))}"']
    lines += ["set retries = 0"] + run
    lines += [f"while redo > 0.5 & $retries < {CHAIN_RETRIES}"]
    for index in range(count):
        lines += keep(f"e{index}", f"(c{index} gt 2)*m{index} + (c{index} le 2)*2*$e{index}")
    lines += run + ["let retried = $retries+1", 'set retries = "$&retried"', "end"]
    for index in range(count):
        kept = [f'set period = "$&m{index}"']
        if index == 0 and first_of_band:
            kept.append(f'set bandperiod = "$&m{index}"')
        if stored[index]:
            kept.append(f'set {stored[index]} = "$&m{index}"')
        lines += [f"if c{index} > 6", "if swing > 0.04", *kept, "end", "end"]
    lines += ["destroy all"]
    return lines


def gain_deck(header, netlist, vdd, points, includes=()):
    """Gain of each delay cell in the ring itself, at the ring's balanced operating point: an ac
    current into the outputs of stage 0, then of stage 2, drives the ring, and a stage's gain at
    1 MHz is its output swing over its input swing, the previous stage's output, for the three
    stages that the current does not drive. Each cell is so measured as wired and loaded in the
    ring, flat or not. points: (band, vint) with vprop at vmid."""
    low, middle, high = window(vdd)
    lines = [circuit(header, netlist, vdd, loaded=False, includes=includes),
             "* differential ac current into the outputs of stages 0 and 2, off until set"]
    for stage in INJECTED:
        lines += [f"iinjp{stage} 0 p{stage} dc 0 ac 0", f"iinjn{stage} n{stage} 0 dc 0 ac 0"]
    lines += [".options method=trap", ".control", "set num_threads=1"]
    band = None
    for index, (point_band, vint) in enumerate(points):
        if point_band != band:
            lines += band_lines(vdd, point_band)
            band = point_band
        lines += [f"alter vint dc={vint:.6g}", f"alter vprop dc={middle:.6g}", "op",
                  "let common = v(p0)", 'set common = "$&common"']
        for stage in range(STAGES):
            lines += [f"let balance{stage} = v(p{stage})-v(n{stage})", f'set balance{stage} = "$&balance{stage}"']
        lines.append("destroy all")
        for injected in INJECTED:
            lines += [f"alter @iinjp{injected}[acmag] = {INJECTION}", f"alter @iinjn{injected}[acmag] = {INJECTION}",
                      "ac lin 1 1meg 1meg"]
            for offset in range(1, STAGES):
                stage, before = (injected + offset) % STAGES, (injected + offset - 1) % STAGES
                lines += [f"let gain{stage} = mag(v(p{stage})-v(n{stage}))/mag(v(p{before})-v(n{before}))",
                          f'set gain{stage} = "$&gain{stage}"']
            lines += [f"alter @iinjp{injected}[acmag] = 0", f"alter @iinjn{injected}[acmag] = 0", "destroy all"]
        gains = " ".join(f"$gain{stage}" for stage in range(STAGES))
        balances = " ".join(f"$balance{stage}" for stage in range(STAGES))
        lines.append(f'echo "cell {index} gains {gains} common $common balance {balances}" >> {GAIN_FILE}')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_gains(text, count):
    """Smallest stage gain of each point written by gain_deck, and the points whose ring
    operating point is not balanced within BALANCE in some stage."""
    number = r"[-+0-9.eE]+"
    pattern = (rf"^cell (\d+) gains ((?:{number} ){{{STAGES}}})common {number} "
               rf"balance ((?:{number} ?){{{STAGES}}})$")
    values, unbalanced = {}, []
    for match in re.finditer(pattern, text, re.M):
        index = int(match.group(1))
        if index >= count:
            continue
        values[index] = min(float(word) for word in match.group(2).split())
        if max(abs(float(word)) for word in match.group(3).split()) > BALANCE:
            unbalanced.append(index)
    return values, unbalanced


def record(folder, name, vdd, levels=None, skip=0, least=None):
    """Frequency, ring power, swing, common mode and the integral devices' samples of one run,
    or None for the frequency where the ring did not oscillate. With `levels` (vint, vprop) the
    file is a chain's (chain_block) and the point is the stretch at those levels, less its first
    `skip` rising crossings; `least` counted cycles are needed (LEAST_CYCLES where not given)."""
    least = LEAST_CYCLES if least is None else least
    columns = ["p0", "n0", "ring"] + [f"{name}_{side}" for side in SIDES for name in OPERATING]
    if levels is None:
        data = ngspice.read_columns(os.path.join(folder, name + ".txt"), columns)
    else:
        data = ngspice.read_columns(os.path.join(folder, name + ".txt"), columns + ["vint", "vprop"])
        held = (np.abs(data["vint"] - levels[0]) < 1e-6) & (np.abs(data["vprop"] - levels[1]) < 1e-6)
        # the last stretch at the levels: a chain that returns to its first point reads it there
        rows = np.flatnonzero(held)
        if rows.size:
            breaks = np.flatnonzero(np.diff(rows) > 1)
            rows = rows[breaks[-1] + 1:] if breaks.size else rows
        data = {key: value[rows] for key, value in data.items()}
    t = data["scale"]
    diff = data["p0"] - data["n0"]
    result = {"name": name, "frequency": None}
    try:
        edges = measure.edge_times(t, diff, 0.0)[skip:]
    except ValueError:
        return result
    if edges.size < least + 1:
        return result
    first, last = edges[0], edges[-1]
    inside = (t >= first) & (t <= last)
    third = (last - first) / 3
    early = diff[(t >= first) & (t <= first + third)]
    late = diff[(t >= last - third) & (t <= last)]
    if np.ptp(late) < 2 * LEAST_SWING or np.ptp(late) < 0.9 * np.ptp(early):
        return result
    result["frequency"] = measure.frequency(edges)
    result["power"] = measure.average_power(t, data["ring"], vdd, first, last)
    result["swing"] = float(np.ptp(data["p0"][inside]))
    result["common"] = float((np.max(data["p0"][inside]) + np.min(data["p0"][inside])) / 2)
    weights = np.gradient(t)[inside]
    margins, regions, saturation = [], [], []
    for side in SIDES:
        region, margin = measure.load_regions(*(data[f"{name}_{side}"][inside] for name in OPERATING[:3]))
        margins.append(margin)
        saturation.append(measure.saturation_margin(data[f"vds_{side}"][inside], data[f"vdsat_{side}"][inside]))
        regions.append(region)
    result["margin"] = min(margins)
    result["vdsat_margin"] = min(saturation)
    share = [float(np.sum(weights[regions[0] == index])) for index in range(3)]
    result["region"] = REGIONS[int(np.argmax(share))]
    return result


def chain_records(folder, points, hints, vdd, trend=False, breaks=(), again=True):
    """record() of every point of a deck run with chain (and `again` as there), by name."""
    results = {}
    for group in chains(points, hints, trend, breaks):
        for index, (name, _, vint, vprop) in enumerate(group):
            first = index == 0 and not (again and len(group) > 1)
            results[name] = dict(record(folder, chain_file(group), vdd, (vint, vprop),
                                        0 if first else CHAIN_SETTLE,
                                        CHAIN_FIRST_LEAST if first else CHAIN_LEAST), name=name)
    return results


def sweep_controls(vdd):
    """0 to vdd, fine from vdd/3 to 0.8 vdd where the load leaves the linear region and cuts off."""
    fine_from, fine_to = round(vdd / 3, 1), round(0.8 * vdd, 1)
    levels = list(np.arange(0.0, fine_from, SWEEP_COARSE)) + list(np.arange(fine_from, fine_to, SWEEP_FINE))
    levels += list(np.arange(fine_to, vdd, SWEEP_COARSE))
    levels = sorted({round(float(level), 4) for level in levels if level < vdd - 0.05})
    return levels + [vdd]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def tuning_points(vdd):
    low, middle, high = window(vdd)
    levels = [low, middle, high]
    probe = [("probe", BANDS[0], middle, middle)]
    return probe + [(f"tune_b{band}_v{index}", band, level, middle)
                     for band in BANDS for index, level in enumerate(levels)], levels


def supply_points(band, vdd):
    """The band's window at one supply, each control at its own drop below that supply."""
    low, middle, high = window(vdd)
    tag = f"{vdd:.2f}".replace(".", "p")
    return [(f"supply_{tag}_v{index}", band, level, middle) for index, level in enumerate((low, middle, high))]


def supply_figures(band_curve, vdd, ends):
    """Drift margin and pushing of one band from its window (vlo, vmid, vhi frequencies) at the
    corner's supply and at the supply extremes: the smallest distance, in Hz, by which the window
    at another supply still holds the target, and the frequency's slope at vmid over the supply."""
    if not ends:
        raise ValueError("no supply other than the corner's")
    for supply, curve in ends.items():
        if len(curve) != 3 or None in curve:
            raise ValueError(f"incomplete window at {supply} V")
    margin = min(min(curve[0] - F_TARGET, F_TARGET - curve[2]) for curve in ends.values())
    middles = {vdd: band_curve[1], **{supply: curve[1] for supply, curve in ends.items()}}
    low, high = min(middles), max(middles)
    return margin, (middles[high] - middles[low]) / (high - low)


def main():
    header, netlist, folder, vdd, corner = environment("vco")
    netlist = netlists.merged_copy(netlist, folder)
    low, middle, high = window(vdd)
    failures = []
    figures = {}

    # tuning curves
    points, levels = tuning_points(vdd)
    last = [name for name, *_ in points if name.endswith(f"_v{len(levels) - 1}")]
    probe = {"probe": PROBE_PERIOD}
    ngspice.run(deck(header, netlist, vdd, points, probe, last, trend=True, chain=True), folder, "tuning")
    results = chain_records(folder, points, probe, vdd, trend=True)
    points = points[1:]
    curves = {}
    for name, band, vint, vprop in points:
        curves.setdefault(band, []).append(results[name]["frequency"])
    with open(os.path.join(folder, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vint", "f_mhz"])
        for name, band, vint, vprop in points:
            frequency = results[name]["frequency"]
            writer.writerow([band, f"{vint:.4f}", "" if frequency is None else f"{frequency / 1e6:.2f}"])
    silent = [name for name, band, vint, vprop in points if results[name]["frequency"] is None]
    if silent:
        failures.append(f"no steady oscillation at {', '.join(silent)}")
    complete = [band for band in BANDS if None not in curves[band]]
    table = {band: np.array(curves[band]) for band in complete}
    if 0 in table:
        figures["f_low_mhz"] = float(np.min(table[0])) / 1e6
    if BANDS[-1] in table:
        figures["f_high_mhz"] = float(np.max(table[BANDS[-1]])) / 1e6
    pairs = [(band, band + 1) for band in BANDS[:-1] if band in table and band + 1 in table]
    if len(pairs) == len(BANDS) - 1:
        figures["overlap_pct"] = measure.band_overlap([table[band] for band in BANDS])
        for lower, upper in pairs:
            if not np.all(table[upper] > table[lower]):
                failures.append(f"frequency does not rise from band {lower} to band {upper}: "
                                f"{np.round(table[lower] / 1e6, 1)} and {np.round(table[upper] / 1e6, 1)} MHz")
    margins = [results[f"tune_b{band}_v{len(levels) - 1}"].get("margin") for band in BANDS]
    if None not in margins:
        figures["linear_margin_mv"] = 1e3 * min(margins)
    saturation = [results[f"tune_b{band}_v{len(levels) - 1}"].get("vdsat_margin") for band in BANDS]
    if None not in saturation:
        figures["vdsat_margin_mv"] = 1e3 * min(saturation)

    # band for 800 MHz, its gains and the proportional path
    centre = levels.index(middle)
    nearest = min(complete, key=lambda band: abs(table[band][centre] - F_TARGET)) if complete else None
    if nearest is not None:
        figures["kvi_mhz_per_v"] = (table[nearest][-1] - table[nearest][0]) / (high - low) / 1e6
        operating = results[f"tune_b{nearest}_v{centre}"]

    # full control sweep in the mid band, then the proportional path
    controls = sweep_controls(vdd)
    sweep = [(f"sweep_{index}", SWEEP_BAND, level, level) for index, level in enumerate(controls)]
    hints = {}
    if SWEEP_BAND in table:
        hints[sweep[0][0]] = 0.8 / table[SWEEP_BAND][0]
    proportional = []
    if nearest is not None:
        proportional = [(f"prop_{index}", nearest, middle, level) for index, level in enumerate((low, high))]
        hints[proportional[0][0]] = 0.9 / table[nearest][0]
        hints[proportional[1][0]] = 0.9 / table[nearest][-1]
    # chains of like frequencies: falling with the control up to a third of vdd, then to the cutoff
    # near 0.6 vdd, then flat. The sweep gives regions alone: its chains start as a single run does
    # and read their first points there.
    breaks = [next((name for name, _, level, _ in sweep if level > bound), None) for bound in (vdd / 3, 0.6 * vdd)]
    growth = {name: 1.0 for name, _, level, _ in sweep if level > 0.6 * vdd}
    ngspice.run(deck(header, netlist, vdd, sweep, hints, chain=True, breaks=breaks, growth=growth,
                     start=SETTLE_CYCLES, again=False), folder, "sweep")
    swept = chain_records(folder, sweep, hints, vdd, breaks=breaks, again=False)
    if proportional:
        ngspice.run(deck(header, netlist, vdd, proportional, hints, chain=True), folder, "proportional")
        swept.update(chain_records(folder, proportional, hints, vdd))
    found = set()
    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["control", "f_mhz", "region"])
        for name, band, level, _ in sweep:
            result = swept[name]
            if result["frequency"] is not None:
                found.add(result["region"])
            writer.writerow([f"{level:.3f}", "" if result["frequency"] is None else
                             f"{result['frequency'] / 1e6:.2f}", result.get("region", "")])
    figures["regions"] = len(found)
    if proportional:
        ends = [swept[name]["frequency"] for name, *_ in proportional]
        if None not in ends:
            figures["kvp_mhz_per_v"] = (ends[1] - ends[0]) / (high - low) / 1e6
        else:
            failures.append(f"no steady oscillation in band {nearest} with vprop at a window end")

    # the 800 MHz band's window at the supply extremes
    if nearest is not None:
        ends = {}
        for supply in SUPPLIES:
            if abs(supply - vdd) < 1e-6:
                continue
            points = supply_points(nearest, supply)
            # the ring follows its supply, about in proportion
            hints = {name: vdd / supply / table[nearest][index] for index, (name, *_) in enumerate(points)}
            tag = f"{supply:.2f}".replace(".", "p")
            ngspice.run(deck(header, netlist, supply, points, hints, chain=True), folder, f"supply_{tag}")
            held = chain_records(folder, points, hints, supply)
            ends[supply] = [held[name]["frequency"] for name, *_ in points]
            if None in ends[supply]:
                failures.append(f"no steady oscillation in band {nearest} at {supply} V")
        if not any(None in curve for curve in ends.values()):
            margin, pushing = supply_figures(table[nearest], vdd, ends)
            figures["drift_margin_mhz"] = margin / 1e6
            figures["pushing_mhz_per_v"] = pushing / 1e6

    # slow and cold at the low supply, built here because no sign-off corner has it; the case is the
    # same whichever corner runs the bench, so it runs at tt alone
    if corner == "tt":
        cold_vdd = kit.CORNERS[COLD_CORNER][3]
        cold_header = os.path.join(folder, f"kit_{COLD_CORNER}.spice")
        with open(cold_header, "w") as handle:
            handle.write(kit.header(COLD_CORNER))
        cold_low, cold_middle, cold_high = window(cold_vdd)
        cold = [(f"cold_b{band}", band, cold_high, cold_middle) for band in COLD_BANDS]
        cold_hints = {name: 2 / table[band][-1] for name, band, *_ in cold if band in table}
        ngspice.run(deck(cold_header, netlist, cold_vdd, cold, cold_hints), folder, "cold")
        cold_results = [record(folder, name, cold_vdd) for name, *_ in cold]
        cold_margins = [result.get("margin") for result in cold_results]
        if None not in cold_margins:
            figures["linear_margin_cold_mv"] = 1e3 * min(cold_margins)
        if cold_results[0]["frequency"] is not None:
            figures["f_low_cold_mhz"] = cold_results[0]["frequency"] / 1e6

    # stage gain over bands and the window
    gains = [(band, level) for band in BANDS for level in (low, middle, high)]
    written = os.path.join(folder, GAIN_FILE)
    if os.path.exists(written):
        os.remove(written)
    ngspice.run(gain_deck(header, netlist, vdd, gains), folder, "gain")
    text = open(written).read() if os.path.exists(written) else ""
    values, unbalanced = read_gains(text, len(gains))
    if unbalanced:
        failures.append(f"ring operating point not balanced at {len(unbalanced)} gain points")
    elif len(values) == len(gains):
        figures["stage_gain"] = min(values.values())
    else:
        failures.append(f"stage gain read at {len(values)} of {len(gains)} points")

    for name in ("f_low_mhz", "f_high_mhz", "overlap_pct", "stage_gain", "regions", "linear_margin_mv",
                 "vdsat_margin_mv", "kvi_mhz_per_v", "kvp_mhz_per_v", "drift_margin_mhz",
                 "pushing_mhz_per_v", "linear_margin_cold_mv", "f_low_cold_mhz"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4g}")
    if nearest is not None and operating["frequency"] is not None:
        print(f"band_800 = {nearest}")
        print(f"power_mw = {operating['power'] * 1e3:.4g}")
    summary = {"corner": corner, "vdd": vdd, "window": [low, middle, high], "figures": figures,
               "band_800": nearest, "cpu_s": cpu_seconds(),
               "tuning_mhz": {str(band): [None if f is None else f / 1e6 for f in curves[band]] for band in BANDS},
               "gains": {f"{band}/{level:.4f}": values.get(index) for index, (band, level) in enumerate(gains)}}
    if nearest is not None and operating["frequency"] is not None:
        summary["at_800"] = {key: operating[key] for key in ("frequency", "power", "swing", "common", "margin")}
    with open(os.path.join(folder, "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, BenchError, ValueError) as failure:
        print(f"vco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
