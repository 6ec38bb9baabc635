import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import measure, ngspice  # noqa: E402
from nutclk.bench import environment  # noqa: E402

PERIOD = 20e-9
EDGE = 100e-12
LEAD_IN = 2
START = 5e-9
# the detector takes rising edges only; a short high time lets trials 6 ns apart keep their own edges
DIV_HIGH = 4e-9
MAX_STEP = 100e-12
PS = 1e-12
# coarse offsets of the divider edge from the reference edge, then each window edge in 1 ps steps
COARSE = np.arange(-700, 701, 25) * PS
FINE_STEP = 1 * PS
# trials judged against the stated window: inside on both sides, the supply step's 1.1 ns both ways,
# far outside, and a divider half a period out
CASES = [(0.0, True), (-50 * PS, True), (50 * PS, True), (-1.1e-9, False), (1.1e-9, False),
         (-5e-9, False), (5e-9, False), (-9e-9, False), (9e-9, False), (0.0, True)]
MISSING = 3
# the detector's output settles within this of the reference edge in lock; nutclk_ctrl samples it
# on the falling reference edge, half a period after
SETTLE_LIMIT = PERIOD / 4


def sources(vdd, trials):
    """PWL sources for ref and div: one trial a reference period, each a divider offset or None for a
    period with no reference edge. Returns the source lines and the nominal reference edges."""
    ref, div = [(0.0, 0.0)], [(0.0, 0.0)]
    edges = []
    for index, offset in enumerate(trials):
        start = START + index * PERIOD
        div_edge = start + (0.0 if offset is None else offset)
        div += [(div_edge - EDGE / 2, 0.0), (div_edge + EDGE / 2, vdd),
                (div_edge + DIV_HIGH - EDGE / 2, vdd), (div_edge + DIV_HIGH + EDGE / 2, 0.0)]
        if offset is not None:
            ref += [(start - EDGE / 2, 0.0), (start + EDGE / 2, vdd),
                    (start + PERIOD / 2 - EDGE / 2, vdd), (start + PERIOD / 2 + EDGE / 2, 0.0)]
        edges.append(start)

    def pwl(points):
        return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)

    return [f"vrs rs 0 pwl({pwl(ref)})", f"vds ds 0 pwl({pwl(div)})"], edges


def deck(header, netlist, vdd, trials):
    """The detector with the PFD's input cells beside it as at the top level, ref and div through kit
    buffers from 100 ps edges through 50 Ω, the output into nutclk_ctrl's first synchroniser stage, a
    falling-edge flop."""
    lines, _ = sources(vdd, trials)
    stop = START + len(trials) * PERIOD
    return "\n".join([
        "* phase window detector trials",
        f".include {header}",
        f".include {netlist}",
        ".options method=trap",
        f"vsup vdd 0 {vdd}",
        *lines,
        "rrs rs rsi 50",
        "rds ds dsi 50",
        "xbr rsi 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "xbd dsi 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
        "cw_ref ref 0 15f",
        "cw_div div 0 15f",
        "xpfdref ref 0 0 vdd vdd pfdref sky130_fd_sc_hd__clkbuf_1",
        "xpfddiv div 0 0 vdd vdd pfddiv sky130_fd_sc_hd__clkbuf_1",
        "cw_pfdref pfdref 0 5f",
        "cw_pfddiv pfddiv 0 5f",
        "xwin ref div win vdd 0 phase_window",
        "cw_win win 0 10f",
        "xsync ref win vdd 0 0 vdd vdd sampled sky130_fd_sc_hd__dfrtn_1",
        "cw_sampled sampled 0 3f",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop:.6e} 0 {MAX_STEP:.3e}",
        "wrdata trials.txt v(ref) v(div) v(win) v(sampled)",
        ".endc",
        ".end",
    ]) + "\n"


def crossings(t, v, level):
    """Every crossing of level, either way, in time order; none where v stays on one side."""
    found = []
    for rising in (True, False):
        try:
            found.append(measure.edge_times(t, v, level, rising))
        except ValueError:
            continue
    return np.sort(np.concatenate(found)) if found else np.zeros(0)


def judge(data, vdd, trials):
    """Per trial: the measured offset at the detector's pins, the level that the next stage sampled on
    the falling reference edge (None in a period without a reference edge), the detector's output just
    before the next trial, and the time from the reference edge to the output's last change."""
    t = data["scale"]
    half = vdd / 2
    ref_rises = measure.edge_times(t, data["ref"], half)
    div_rises = measure.edge_times(t, data["div"], half)
    changes = crossings(t, data["win"], half)
    present = [offset is not None for offset in trials]
    if ref_rises.size != sum(present) or div_rises.size != len(trials):
        raise ngspice.SimulationError(f"{ref_rises.size} reference and {div_rises.size} divider edges for "
                                      f"{sum(present)} and {len(trials)} trials")
    results = []
    ref_iter = iter(ref_rises)
    for index, offset in enumerate(trials):
        start = START + index * PERIOD
        div_edge = div_rises[index]
        before_next = start + PERIOD - 0.5e-9
        output = bool(np.interp(before_next, t, data["win"]) > half)
        if offset is None:
            results.append({"offset": None, "sampled": None, "output": output, "settle": None})
            continue
        ref_edge = next(ref_iter)
        sampled = bool(np.interp(before_next, t, data["sampled"]) > half)
        inside = changes[(changes > ref_edge - PERIOD / 2) & (changes < ref_edge + PERIOD / 2)]
        settle = float(inside[-1] - ref_edge) if inside.size else 0.0
        results.append({"offset": float(div_edge - ref_edge), "sampled": sampled, "output": output,
                        "settle": settle})
    return results


def run(header, netlist, vdd, folder, name, trials):
    ngspice.run(deck(header, netlist, vdd, trials), folder, name)
    data = ngspice.read_columns(os.path.join(folder, "trials.txt"), ["ref", "div", "win", "sampled"])
    results = judge(data, vdd, trials)
    return results[LEAD_IN:]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    header, netlist, folder, vdd, corner = environment("window")
    lead = [0.0] * LEAD_IN

    # coarse sweep and the cases, with a missing reference at the end
    trials = lead + list(COARSE) + [offset for offset, _ in CASES] + [None] * MISSING + [0.0] * 2
    results = run(header, netlist, vdd, os.path.join(folder, "coarse"), "coarse", trials)
    sweep = results[:COARSE.size]
    early, late = measure.window_edges([r["offset"] for r in sweep], np.array([r["sampled"] for r in sweep]))

    # each edge again in fine steps between the coarse trials around it
    fine = []
    for edge in (-early, late):
        fine += list(np.arange(edge - 13 * PS, edge + 13 * PS, FINE_STEP))
    fine_results = run(header, netlist, vdd, os.path.join(folder, "fine"), "fine", lead + fine + [0.0])
    trials_all = sweep + fine_results
    early, late = measure.window_edges([r["offset"] for r in trials_all],
                                       np.array([r["sampled"] for r in trials_all]))

    # cases against the window just measured
    wrong = []
    cases = results[COARSE.size:COARSE.size + len(CASES)]
    for (nominal, expected), result in zip(CASES, cases):
        if result["sampled"] != expected:
            wrong.append(f"divider {nominal / PS:+.0f} ps: sampled {int(result['sampled'])}")
    missing = results[COARSE.size + len(CASES):COARSE.size + len(CASES) + MISSING]
    for index, result in enumerate(missing):
        if result["output"]:
            wrong.append(f"reference missing, divider edge {index + 1}: output high")
    back = results[-1]
    if not back["sampled"]:
        wrong.append("reference back, divider at 0 ps: sampled 0")
    settles = [r["settle"] for r in sweep + cases if r["sampled"]]

    print(f"early_ps = {early / PS:.4g}")
    print(f"late_ps = {late / PS:.4g}")
    print(f"wrong_trials = {len(wrong)}")
    print(f"settle_ns = {max(settles) * 1e9:.4g}")
    for line in wrong:
        print(f"# wrong: {line}", file=sys.stderr)
    print(f"# {corner}: window {-early / PS:.1f} to {late / PS:+.1f} ps about the reference edge at the pins, "
          f"{len(cases) + MISSING + 1} case trials, output settled {max(settles) * 1e9:.3f} ns after the "
          f"reference edge at most (sampled at {PERIOD / 2 * 1e9:.0f} ns)", file=sys.stderr)
    print(f"# {corner}: cpu {cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"window bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
