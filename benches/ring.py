import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model as model_bench  # noqa: E402
import vco as vco_bench  # noqa: E402
from nutclk import ngspice  # noqa: E402
from nutclk import netlist as netlists  # noqa: E402
from nutclk.bench import environment, window  # noqa: E402

F_LOW = 600e6
F_HIGH = 800e6
BANDS = vco_bench.BANDS
STEPS_PER_CYCLE = 50
# the buffer bank and the bias are the drawn ring's load and source, not drawn yet, so they come
# from their schematics and the row judges the ring alone
LOADS = [os.path.join(ROOT, "circuits", name + ".spice") for name in ("cml2cmos", "bias")]


RING = [side + str(stage) for stage in range(4) for side in "pn"]
SUPPLIES = ("vdd", "vss")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (1.5f, 2e-15, 3meg), as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def couplings(text, cell="vco"):
    """Capacitance between each pair of nets of the subcircuit `cell` in a netlist's text, F, keyed by
    the two net names in lower case and sorted order; capacitors on the same two nets add up, and one
    with both ends on a net is left out. Raises ValueError where the subcircuit is missing or a
    capacitor's line is not two nets and a finite, non-negative value."""
    lines = []
    for raw in text.splitlines():
        raw = re.split(r"[;$]", raw, maxsplit=1)[0]
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside, found, table = False, False, {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
            found |= inside
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"capacitor with no value: {line.strip()}")
            value = spice_number(fields[3])
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"capacitor value not finite and non-negative: {line.strip()}")
            pair = tuple(sorted((fields[1].lower(), fields[2].lower())))
            if pair[0] != pair[1]:
                table[pair] = table.get(pair, 0.0) + value
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return table


def coupling_mismatch(table):
    """Worst difference between the two halves of a ring stage in wiring capacitance, F.

    table is couplings() of the drawn ring. Stage k takes (p[k-1], n[k-1]) as (in_p, in_n), stage 0
    the crossed pair (n3, p3), and drives (p[k], n[k]) as (out_p, out_n). For each stage the terms
    are the absolute differences of
    - cross: C(in_p, out_n) against C(in_n, out_p)
    - straight: C(in_p, out_p) against C(in_n, out_n)
    - supplies: C(out_p, vdd) + C(out_p, vss) against the same of out_n
    - total: out_p's capacitance to all other nets against out_n's
    Returns the worst term, its name and all terms by name. Raises ValueError where a ring node has
    no capacitance in the table."""
    total = {}
    for pair, value in table.items():
        for net in pair:
            total[net] = total.get(net, 0.0) + value
    missing = [net for net in RING if net not in total]
    if missing:
        raise ValueError(f"no wiring capacitance on {', '.join(missing)}")

    def between(a, b):
        return table.get(tuple(sorted((a, b))), 0.0)

    terms = {}
    for stage in range(4):
        in_p, in_n = ("n3", "p3") if stage == 0 else (f"p{stage - 1}", f"n{stage - 1}")
        out_p, out_n = f"p{stage}", f"n{stage}"
        terms[f"stage {stage} cross"] = abs(between(in_p, out_n) - between(in_n, out_p))
        terms[f"stage {stage} straight"] = abs(between(in_p, out_p) - between(in_n, out_n))
        supplies = [sum(between(node, supply) for supply in SUPPLIES) for node in (out_p, out_n)]
        terms[f"stage {stage} supplies"] = abs(supplies[0] - supplies[1])
        terms[f"stage {stage} total"] = abs(total[out_p] - total[out_n])
    worst = max(terms, key=terms.get)
    return terms[worst], worst, terms


def cover_margin(table):
    """Cover margin of the bands over F_LOW to F_HIGH, Hz.

    table holds one row for each band in rising band order, with the ring's frequency in Hz at
    each point of the integral window (this bench runs vlo and vhi), in any order. Band b's
    window runs from its lowest frequency low[b] to its highest high[b]. The margin is the
    smallest of these terms:

    - band 0 under 600 MHz: F_LOW - low[0]
    - bands b and b+1 overlap: min(high[b], high[b+1]) - max(low[b], low[b+1]), for each
      neighbouring pair, the length of the two windows' intersection (negative: a gap)
    - band 15 over 800 MHz: high[15] - F_HIGH

    When every term is positive the windows form one chain from below F_LOW to above F_HIGH,
    so every frequency between them lies in some band's window. Returns the margin, the name
    of the smallest term and all terms by name."""
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"band table is not a table of numbers: {failure}") from None
    if table.ndim != 2 or table.shape[0] != len(BANDS) or table.shape[1] < 2:
        raise ValueError(f"band table of shape {table.shape}, expected {len(BANDS)} bands of at least 2 points")
    if not np.all(np.isfinite(table)):
        raise ValueError("band table holds values that are not finite")
    if np.any(table <= 0):
        raise ValueError("band table holds frequencies that are not positive")
    low, high = table.min(axis=1), table.max(axis=1)
    first, last = BANDS[0], BANDS[-1]
    terms = {f"band {first} under {F_LOW / 1e6:.0f} MHz": F_LOW - low[0]}
    for index in range(len(BANDS) - 1):
        overlap = min(high[index], high[index + 1]) - max(low[index], low[index + 1])
        terms[f"bands {BANDS[index]} and {BANDS[index + 1]} overlap"] = overlap
    terms[f"band {last} over {F_HIGH / 1e6:.0f} MHz"] = high[-1] - F_HIGH
    worst = min(terms, key=terms.get)
    return float(terms[worst]), worst, {name: float(value) for name, value in terms.items()}


def chain(header, netlist, folder, vdd, level, tag):
    """Frequency of every band with vint at one level and vprop at vmid, Hz, in one deck. A probe
    run in band 0 gives the first period, and each band's estimate follows the two bands before it
    (the vco bench's table order), which keeps the step near a fiftieth of a cycle; a run that
    catches too few cycles is repeated at its measured period, as in the model table."""
    middle = window(vdd)[1]
    points = [(f"probe_{tag}", BANDS[0], level, middle)]
    points += [(f"{tag}_b{band}", band, level, middle) for band in BANDS]
    ngspice.run(vco_bench.deck(header, netlist, vdd, points, {points[0][0]: vco_bench.PROBE_PERIOD}, trend=True,
                               includes=LOADS), folder, tag)
    found = {band: vco_bench.record(folder, name, vdd)["frequency"] for name, band, *_ in points[1:]}
    silent = [f"band {band} at {tag}" for band, frequency in found.items() if frequency is None]
    if silent:
        raise BenchError(f"no steady oscillation in {', '.join(silent)}")
    return [found[band] for band in BANDS]


def band_table(header, netlist, folder, vdd):
    """Frequency of every band at vlo and vhi with vprop at vmid, Hz, one row a band, at the model
    table's cycle counts. Each end of the window is a chain of its own, run side by side, because
    the period at vhi is up to a third longer than at vlo, so an estimate carried from one end to
    the other would cost a second run in most bands."""
    for path in LOADS:
        if not os.path.exists(path):
            raise BenchError(f"no load schematic {path}")
    low, middle, high = window(vdd)
    ends = {"vlo": low, "vhi": high}
    with model_bench.ring_cycles(*model_bench.TABLE_CYCLES, steps=STEPS_PER_CYCLE):
        with ngspice.side_by_side() as runs:
            tasks = [runs.submit(chain, header, netlist, os.path.join(folder, tag), vdd, level, tag)
                     for tag, level in ends.items()]
            columns = [task.result() for task in tasks]
    return np.array(columns).T, list(ends.values())


def main():
    header, netlist, folder, vdd, corner = environment("ring")
    os.makedirs(folder, exist_ok=True)
    with open(netlist, errors="replace") as source:
        wiring = couplings(source.read())
    mismatch = coupling_mismatch(wiring) if wiring else None
    table, levels = band_table(header, netlists.merged_copy(netlist, folder), folder, vdd)
    margin, worst, terms = cover_margin(table)

    print(f"bands at {corner}, {vdd} V, vint at " + ", ".join(f"{level:.4f}" for level in levels)
          + " V, MHz", file=sys.stderr)
    print("band      vlo      vhi  overlap with next", file=sys.stderr)
    for band in BANDS:
        row = " ".join(f"{value / 1e6:8.2f}" for value in table[band])
        overlap = terms.get(f"bands {band} and {band + 1} overlap")
        print(f"{band:4d} {row}" + ("" if overlap is None else f" {overlap / 1e6:8.2f}"), file=sys.stderr)
    print(f"worst term: {worst}, {margin / 1e6:.2f} MHz", file=sys.stderr)
    if mismatch is None:
        print("no wiring capacitance in the vco netlist: coupling mismatch not measured", file=sys.stderr)
    else:
        worst_pair, pair_name, pair_terms = mismatch
        print("stage halves, fF: " + ", ".join(f"{name} {value * 1e15:.3f}" for name, value in pair_terms.items()),
              file=sys.stderr)
        print(f"worst halves: {pair_name}, {worst_pair * 1e15:.3f} fF", file=sys.stderr)
    print(f"cpu time: {model_bench.cpu_seconds():.1f} s", file=sys.stderr)
    print(f"cover_margin_mhz = {margin / 1e6:.4g}")
    if mismatch is not None:
        print(f"coupling_mismatch_ff = {mismatch[0] * 1e15:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, BenchError, ValueError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
