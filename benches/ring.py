import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model as model_bench  # noqa: E402
import vco as vco_bench  # noqa: E402
from nutclk import ngspice  # noqa: E402
from nutclk.bench import environment, window  # noqa: E402

F_LOW = 600e6
F_HIGH = 800e6
BANDS = vco_bench.BANDS
STEPS_PER_CYCLE = 50
# the buffer bank and the bias are the drawn ring's load and source, not drawn yet, so they come
# from their schematics and the row judges the ring alone
LOADS = [os.path.join(ROOT, "circuits", name + ".spice") for name in ("cml2cmos", "bias")]


class BenchError(RuntimeError):
    pass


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
    table, levels = band_table(header, netlist, folder, vdd)
    margin, worst, terms = cover_margin(table)

    print(f"bands at {corner}, {vdd} V, vint at " + ", ".join(f"{level:.4f}" for level in levels)
          + " V, MHz", file=sys.stderr)
    print("band      vlo      vhi  overlap with next", file=sys.stderr)
    for band in BANDS:
        row = " ".join(f"{value / 1e6:8.2f}" for value in table[band])
        overlap = terms.get(f"bands {band} and {band + 1} overlap")
        print(f"{band:4d} {row}" + ("" if overlap is None else f" {overlap / 1e6:8.2f}"), file=sys.stderr)
    print(f"worst term: {worst}, {margin / 1e6:.2f} MHz", file=sys.stderr)
    print(f"cpu time: {model_bench.cpu_seconds():.1f} s", file=sys.stderr)
    print(f"cover_margin_mhz = {margin / 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, BenchError, ValueError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
