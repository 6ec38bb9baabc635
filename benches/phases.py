import csv
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import vco as vco_bench  # noqa: E402
from nutclk import measure, model, ngspice  # noqa: E402
from nutclk.bench import environment, window  # noqa: E402

F_TARGET = 800e6
PERIOD = 1 / F_TARGET
PHASES = 8
BANDS = 16
# bands for 800 MHz in the vco bench on the drawn ring (datasheet, vco bench table); only where the
# walk starts, it finds the band at any start
START_BAND = {"tt": 6, "ss_hot": 11, "ff_cold": 2}
MIDDLE_BAND = 8
# search transients: the period from the second rising crossing of p0 - n0, over one cycle in the band
# walk and two for the slope; the first cycle after the start runs 0.4% long, the second 0.15%, the
# third within 0.1% (tt, by hand)
SEARCH_STEPS = 30
FROM_RISE = 2
WALK_RISES = 1
SLOPE_RISES = 2
# record: whole cycles of clk0 at STEPS a cycle after SETTLE_CYCLES, read in windows of WINDOW_CYCLES.
# The converters' coupling capacitors take their bias over about ten nanoseconds after the start; the
# first window that agrees with the one before it within AGREE counts, and a sample whose WINDOWS
# windows never agree fails. At 50 steps a cycle the converters' edges wander by up to 0.9 ps from
# window to window as the time points slide along the cycle, at 100 by 0.15 ps (tt, one run, by hand)
STEPS = 100
SETTLE_CYCLES = 12
WINDOW_CYCLES = 4
WINDOWS = 3
AGREE = 0.5e-12
# the run's frequency must lie this close to 800 MHz for the scaling to stand
PULL = 0.02
RECORD = "phases.txt"
POINTS = "points.txt"
SPACINGS = "spacings.csv"
RING = [f"v({side}{stage})" for stage in range(4) for side in "pn"]
CLOCKS = [f"v(clk{k})" for k in range(PHASES)]


class BenchError(RuntimeError):
    pass


def band_lines(vdd):
    """Band code bits from the variable band."""
    lines = []
    for bit in range(4):
        lines += [f"let level = {vdd}*(floor($band/{2 ** bit}) - 2*floor($band/{2 ** (bit + 1)}))",
                  f"alter vb{bit} dc=$&level"]
    return lines


def period_lines(vdd, tag, rises):
    """One search transient at the band and vint held in variables: its period over `rises` cycles
    into $period and a line into POINTS."""
    stop = FROM_RISE + rises + 1.5
    return band_lines(vdd) + [
        "alter vint dc=$vnow",
        f"let tmax = $estimate/{SEARCH_STEPS}",
        f"let tstop = {stop}*$estimate",
        "tran $&tmax $&tstop 0 $&tmax",
        f"meas tran ta when v(p0)=v(n0) rise={FROM_RISE}",
        f"meas tran tb when v(p0)=v(n0) rise={FROM_RISE + rises}",
        f"let measured = (tb-ta)/{rises}",
        'set period = "$&measured"',
        'set estimate = "$&measured"',
        f'echo "{tag} $band $vnow $period" >> {POINTS}',
        "destroy all",
    ]


def deck(header, netlist, vdd, start):
    """The drawn ring, the buffer bank with its dummies and the bias block, each output
    loaded by two inv_4 inputs and 5 fF (the vco bench's circuit), tuned to 800 MHz as calibration and
    the loop tune it, one mismatch sample a run.

    All of a run is one ngspice deck, because setting up the sample's devices costs more than a
    short transient. With vint and vprop at vmid the deck walks from a start band, one band a
    step, until two neighbouring bands bracket 800 MHz and keeps the nearer, as the nearest-band step
    of calibration does. In that band a second point at the window end on the target's side gives
    the slope, and the integral voltage for 800 MHz follows by linear interpolation. The last
    transient at that voltage records the eight outputs. The loop would hold the period at 1.25 ns
    exactly; the run's period is left within PULL of it and the spacings are scaled to add up to
    1.25 ns. That assumes every spacing moves in proportion to the period: it holds for the ring's
    stage delays, while a difference of two buffer delays does not scale, so that part of the error
    is off by the relative frequency error, 0.23 to 0.51% in the runs at tt, ss_hot and ff_cold
    (801.9 to 804.1 MHz before scaling, printed as f_mhz: the walk's one-cycle periods read a
    little long, and the window's curve bends between vmid and the slope point)."""
    low, middle, high = window(vdd)
    saves = RING + CLOCKS + ["i(vbank)"]
    lines = [vco_bench.circuit(header, netlist, vdd, bank_supply=True),
             f".ic v(p0)={vdd} v(n0)={vdd - 0.6}", ".options method=trap klu", ".control",
             "set num_threads=1", "save " + " ".join(saves),
             f"set band = {start}", f"set vnow = {middle:.6g}", f"set estimate = {PERIOD:.6g}"]
    # band walk at vmid
    lines += period_lines(vdd, "walk", WALK_RISES)
    lines += ['set pband = "$period"', f"if $pband > {PERIOD:.6g}", "set step = 1", "else", "set step = -1", "end",
              "set done = 0",
              "while $done = 0",
              "let next = $band + $step",
              'set next = "$&next"',
              f"if $next < 0 | $next > {BANDS - 1}",
              "set done = 1",
              "else",
              'set from = "$band"', 'set band = "$next"',
              *period_lines(vdd, "walk", WALK_RISES),
              f"if ($period - {PERIOD:.6g})*($pband - {PERIOD:.6g}) <= 0",
              "set done = 1",
              f"if abs(1/$pband - {F_TARGET:.6g}) <= abs(1/$period - {F_TARGET:.6g})",
              'set band = "$from"',
              "else",
              'set pband = "$period"',
              "end",
              "else",
              'set pband = "$period"',
              "end",
              "end",
              "end"]
    # slope point at the window end on the target's side, then vint for 800 MHz
    lines += [f"if $pband > {PERIOD:.6g}", f"set vnow = {low:.6g}", "else", f"set vnow = {high:.6g}", "end",
              'set estimate = "$pband"',
              *period_lines(vdd, "slope", SLOPE_RISES),
              f"let vstar = {middle:.6g} + ({F_TARGET:.6g} - 1/$pband)*($vnow - {middle:.6g})/(1/$period - 1/$pband)",
              f"if vstar < {low:.6g}", f"let vstar = {low:.6g}", "end",
              f"if vstar > {high:.6g}", f"let vstar = {high:.6g}", "end",
              'set vnow = "$&vstar"']
    # record
    lines += band_lines(vdd) + [
        "alter vint dc=$vnow",
        f'echo "record $band $vnow" >> {POINTS}',
        f"let tmax = {PERIOD / STEPS:.6g}",
        f"let tstart = {SETTLE_CYCLES * PERIOD:.6g}",
        f"let tstop = {(SETTLE_CYCLES + WINDOW_CYCLES * WINDOWS + 1.3) * PERIOD:.6g}",
        "tran $&tmax $&tstop $&tstart $&tmax",
        f"wrdata {RECORD} {' '.join(saves)}",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(path):
    walk, slope, record = [], None, None
    for line in open(path):
        words = line.split()
        if words[0] == "walk":
            walk.append((int(float(words[1])), float(words[2]), float(words[3])))
        elif words[0] == "slope":
            slope = (int(float(words[1])), float(words[2]), float(words[3]))
        elif words[0] == "record":
            record = (int(float(words[1])), float(words[2]))
    if not walk or slope is None or record is None:
        raise BenchError(f"{path}: the search wrote no complete record")
    return walk, slope, record


def crossings(t, data, vdd, start, stop):
    """Rising edges of the outputs and of the ring phases they follow, differential and single-ended
    (each node through its own mean over start to stop), phase k from p(k) for k < 4, else n(k-4)."""
    inside = (t >= start) & (t <= stop)
    differential, single = [], []
    for k in range(PHASES):
        stage, sign = k % 4, 1 if k < 4 else -1
        node = data[f"v({'p' if k < 4 else 'n'}{stage})"]
        differential.append(measure.edge_times(t, sign * (data[f"v(p{stage})"] - data[f"v(n{stage})"]), 0.0))
        single.append(measure.edge_times(t, node, float(np.mean(node[inside]))))
    return differential, single


def within(trains, start, stop):
    return [train[(train >= start) & (train <= stop)] for train in trains]


def analyse(folder, vdd):
    data = ngspice.read_columns(os.path.join(folder, RECORD), RING + CLOCKS + ["bank"])
    t = data["scale"]
    rising = [measure.edge_times(t, data[name], vdd / 2) for name in CLOCKS]
    falling = [measure.edge_times(t, data[name], vdd / 2, rising=False) for name in CLOCKS]
    errors, start = measure.settled_spacings(rising, PERIOD, WINDOW_CYCLES, AGREE)
    stop = rising[0][np.searchsorted(rising[0], start) + WINDOW_CYCLES]
    kept = within(rising, start, stop)
    spacings = measure.phase_spacings(kept)
    differential, single = crossings(t, data, vdd, start, stop)
    # each output edge against the last single-ended ring crossing before it
    delays = [float(np.mean(model.edge_delays(single[k], kept[k][kept[k] > single[k][0]]))) for k in range(PHASES)]
    return {"spacings": spacings, "errors": errors, "period": float(np.sum(spacings)), "start": start,
            "ring_errors": ring_window_errors(differential, start, stop),
            "single_errors": ring_window_errors(single, start, stop), "delays": np.array(delays),
            "duties": np.array([measure.duty_cycle(r, f) for r, f in zip(kept, falling)]),
            "bank_power": measure.average_power(t, data["bank"], vdd, start, stop)}


def ring_window_errors(trains, start, stop):
    """Spacing errors of ring crossings over whole cycles of phase 0 around the output window."""
    first = trains[0]
    inside = first[(first >= start - PERIOD / 2) & (first <= stop + PERIOD / 2)]
    if inside.size < WINDOW_CYCLES + 1:
        raise BenchError(f"ring phase 0 crosses {inside.size} times in the window, {WINDOW_CYCLES + 1} needed")
    kept = [inside[:WINDOW_CYCLES + 1]] + [train[(train > inside[0]) & (train < inside[WINDOW_CYCLES])]
                                          for train in trains[1:]]
    return measure.spacing_errors(measure.phase_spacings(kept), PERIOD)


def main():
    header, netlist, folder, vdd, corner = environment("phases")
    os.makedirs(folder, exist_ok=True)
    points = os.path.join(folder, POINTS)
    if os.path.exists(points):
        os.remove(points)
    start = START_BAND.get(corner, MIDDLE_BAND)
    ngspice.run(deck(header, netlist, vdd, start), folder, "phases")
    walk, slope, (band, vint) = read_points(points)
    found = analyse(folder, vdd)
    frequency = 1 / found["period"]
    worst = measure.worst(range(PHASES), key=lambda k: abs(found["errors"][k]))
    with open(os.path.join(folder, SPACINGS), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pair", "spacing_ps", "scaled_err_ps", "ring_err_ps", "ring_single_err_ps", "delay_ps",
                         "duty_pct"])
        for k in range(PHASES):
            writer.writerow([f"clk{k}-clk{(k + 1) % PHASES}", f"{found['spacings'][k] * 1e12:.3f}",
                             f"{found['errors'][k] * 1e12:.3f}", f"{found['ring_errors'][k] * 1e12:.3f}",
                             f"{found['single_errors'][k] * 1e12:.3f}", f"{found['delays'][k] * 1e12:.2f}",
                             f"{found['duties'][k] * 100:.2f}"])
    summary = {"corner": corner, "seed": os.environ.get("SIGNOFF_SEED"), "band": band, "vint": vint,
               "walk": walk, "slope": slope, "f_hz": frequency, "bank_power_w": found["bank_power"],
               "window_start_s": found["start"],
               "cpu_s": vco_bench.cpu_seconds()}
    with open(os.path.join(folder, "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    print(f"# band {band} from {start} ({len(walk)} walk runs), vint {vint:.4f} V, {frequency / 1e6:.2f} MHz "
          f"before scaling; worst pair clk{worst}-clk{(worst + 1) % PHASES}; cpu {summary['cpu_s']:.1f} s",
          file=sys.stderr)
    if abs(frequency / F_TARGET - 1) > PULL:
        raise BenchError(f"the run's ring is at {frequency / 1e6:.2f} MHz, more than {PULL:.0%} from the target "
                         f"(band {band}, vint {vint:.4f} V)")
    print(f"spacing_err_ps = {abs(found['errors'][worst]) * 1e12:.4g}")
    print(f"ring_err_ps = {np.max(np.abs(found['ring_errors'])) * 1e12:.4g}")
    print(f"ring_single_err_ps = {np.max(np.abs(found['single_errors'])) * 1e12:.4g}")
    print(f"delay_spread_ps = {np.ptp(found['delays']) * 1e12:.4g}")
    print(f"delay_sd_ps = {np.std(found['delays'], ddof=1) * 1e12:.4g}")
    for k in range(PHASES):
        print(f"duty_clk{k}_pct = {found['duties'][k] * 100:.4g}")
    print(f"duty_min_pct = {np.min(found['duties']) * 100:.4g}")
    print(f"duty_max_pct = {np.max(found['duties']) * 100:.4g}")
    print(f"window_ns = {found['start'] * 1e9:.4g}")
    print(f"f_mhz = {frequency / 1e6:.5g}")
    print(f"bank_power_mw = {found['bank_power'] * 1e3:.4g}")
    print(f"band = {band}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, BenchError, ValueError) as failure:
        print(f"phases bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
