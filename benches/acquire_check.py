import argparse
import json
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]

import loop as loop_bench  # noqa: E402
from nutclk import acquire, measure, model, ngspice  # noqa: E402
from nutclk.bench import window  # noqa: E402

# loop closure by hand, outside ci: the loop bench's settling run (pfd, pumps, filter and bias on
# transistors, the ring a fitted behavioural oscillator) started as the calibration closes the loop,
# vint at vmid and the divider released one reference period before the first edge, against the
# sampled model from the same start with the model bench's loop parameters
RUN = 8e-6


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("model_run", help="a model bench run folder: header.spice, cells.spice, parameters.json")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()
    run = os.path.abspath(arguments.model_run)
    header, netlist = os.path.join(run, "header.spice"), os.path.join(run, "cells.spice")
    with open(os.path.join(run, "parameters.json")) as handle:
        found = json.load(handle)
    vdd, n = found["blocks"]["vdd"], arguments.n
    folder = os.path.abspath(arguments.out or os.path.join(run, f"acquire_n{n}"))
    loop_bench.N, loop_bench.F_TARGET = n, n / loop_bench.REF_PERIOD
    period = loop_bench.REF_PERIOD
    middle = window(vdd)[1]

    band, vint, _, code, points = loop_bench.preset(header, netlist, os.path.join(folder, "preset"), vdd)
    oscillator = loop_bench.fit_oscillator(header, netlist, os.path.join(folder, "ring"), vdd, band, vint, points)
    free = float(np.polyval(oscillator[0], middle))
    offset = free - loop_bench.F_TARGET
    # the divider counts n ring cycles from its release at a reference edge, so its first edge is off by
    lead = -period * (1 - loop_bench.F_TARGET / free)
    print(f"# n {n}: band {band}, code {code}, lock vint {vint:.4f} V, ring at vmid {free / 1e6:.3f} MHz "
          f"({offset / 1e6:+.3f} MHz), first error {lead * 1e12:.0f} ps", file=sys.stderr)

    names = ["ref_clk", "div_out", "vint", "vprop"]
    where = os.path.join(folder, "settle")
    ngspice.run(loop_bench.settling_deck(header, netlist, vdd, band, code, middle, oscillator, 1e-9,
                                         loop_bench.ENABLE + 2 * period, None), where, "probe")
    delay, enable, _ = loop_bench.aligned(ngspice.read_columns(os.path.join(where, "loop.txt"), names), vdd, lead)
    ngspice.run(loop_bench.settling_deck(header, netlist, vdd, band, code, middle, oscillator, delay, delay + RUN,
                                         enable), where, "loop")
    data = ngspice.read_columns(os.path.join(where, "loop.txt"), names)
    reference, divided, _ = loop_bench.edges(data, vdd)
    reference = reference[reference > enable]
    _, transistor = measure.phase_errors(reference, divided)

    parameters = model.LoopParameters.from_dict(found["loops"][str(n)])
    sampled = acquire.acquisition(parameters, offset, transistor[0], transistor.size)
    rows = []
    for name, errors in (("transistor", transistor), ("model", sampled)):
        edge = acquire.settled_edge(errors)
        tail = acquire.slow_tail(errors, period, errors.size // 2, errors.size)
        rows.append(dict(name=name, settled_us=None if edge is None else edge * period * 1e6,
                         tail_us=tail * 1e6, peak_ps=float(np.max(np.abs(errors))) * 1e12,
                         final_ps=float(np.mean(errors[-20:])) * 1e12))
        print(f"# {name}: phase error every 25th edge " + " ".join(f"{e * 1e12:.0f}" for e in errors[::25]) + " ps",
              file=sys.stderr)
    for row in rows:
        print(json.dumps(row))
    np.savetxt(os.path.join(folder, "errors.txt"), np.column_stack([reference - enable, transistor, sampled]),
               header="time from enable (s), transistor error (s), model error (s)")
    print(f"# cpu {cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
