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
# record: whole cycles of clk0 at STEPS a cycle after the settling time, read in windows of
# WINDOW_CYCLES. The first window that agrees with the one before it within AGREE counts, and a sample
# whose WINDOWS windows never agree fails. From the kick (stage 0 held apart, the other stages latched)
# the converters' coupling capacitors take their charge over about ten nanoseconds, so such a record
# waits SETTLE_CYCLES; from START_STATE it waits STATE_SETTLE_CYCLES, for the converters' own
# trip-point offsets, which decay by about 0.42 a cycle, and the tuning step below (ss_hot samples 2
# and 20: first two windows 0.67 and 0.71 ps apart after 5 cycles, 0.26 and 0.31 after 6). A record first holds FIRST_WINDOWS windows and is run
# again with WINDOWS where they do not agree; the longer run repeats the shorter one's time points. The
# edges move with where the time points fall in the cycle, by up to 0.9 ps at 50 steps a cycle and
# 0.8 ps at 100 (tt and ss_hot near 800 MHz, by hand); at 100.5 steps and 800 MHz successive cycles
# take their points half a step apart, and a window of four cycles averages the step's error out (tt
# sample 4: 12.44 ps, against 12.48 at 200 steps and 12.73 at 100; ff_cold sample 4: 15.77 against
# 15.69 at 200 and 18.65 at 50.5)
STEPS = 100.5
SETTLE_CYCLES = 12
STATE_SETTLE_CYCLES = 6
WINDOW_CYCLES = 4
FIRST_WINDOWS = 2
WINDOWS = 3
AGREE = 0.5e-12
# mismatch samples do not search: band and integral voltage that put the run without mismatch at
# 799.63, 799.68 and 801.92 MHz (the ring's crossings over 30 to 40 ns of a run from the kick, by hand,
# extracted ring); each sample's own record must still lie within PULL of 800 MHz
PRESET = {"tt": (5, 0.468), "ss_hot": (10, 0.5162), "ff_cold": (2, 0.5274)}
# at the preset a sample's ring runs up to 2% off 800 MHz (tt 785 to 806 MHz), so its record stops
# after TUNE_CYCLES, and vint moves once by the ring's frequency error over its first whole cycle divided
# by the band's slope (Hz/V, the search points of the clean-clone run on ed5a466) before it goes on
TUNE_CYCLES = 2.2
SLOPE = {"tt": -283.7e6, "ss_hot": -205.5e6, "ff_cold": -501e6}
# state of the same runs at their first rising clk0 edge after 20 ns, set by .ic: the ring running and
# the coupling capacitors charged (the run without mismatch starts from it too, at its own band and
# voltage)
START_STATE = {
    "tt": {"p0": 1.7651, "n0": 1.5654, "p1": 1.7181, "n1": 1.5819, "p2": 1.6494, "n2": 1.64, "p3": 1.5935,
          "n3": 1.7603, "xbuf.xi0.g": 1.0867, "xbuf.xi1.g": 1.0539, "xbuf.xi2.g": 0.99798,
          "xbuf.xi3.g": 0.94632, "xbuf.xi4.g": 0.91402, "xbuf.xi5.g": 0.91853, "xbuf.xi6.g": 0.96524,
          "xbuf.xi7.g": 1.0726},
    "ss_hot": {"p0": 1.6764, "n0": 1.4954, "p1": 1.6655, "n1": 1.4784, "p2": 1.6149, "n2": 1.506,
              "p3": 1.5462, "n3": 1.5826, "xbuf.xi0.g": 1.1261, "xbuf.xi1.g": 1.1233, "xbuf.xi2.g": 1.0833,
              "xbuf.xi3.g": 1.0227, "xbuf.xi4.g": 0.97321, "xbuf.xi5.g": 0.95123, "xbuf.xi6.g": 0.97142,
              "xbuf.xi7.g": 1.0386},
    "ff_cold": {"p0": 1.812, "n0": 1.6607, "p1": 1.742, "n1": 1.7054, "p2": 1.6811, "n2": 1.8342,
               "p3": 1.6468, "n3": 1.8584, "xbuf.xi0.g": 1.0784, "xbuf.xi1.g": 1.0255,
               "xbuf.xi2.g": 0.97393, "xbuf.xi3.g": 0.93838, "xbuf.xi4.g": 0.9397, "xbuf.xi5.g": 0.96727,
               "xbuf.xi6.g": 1.0764, "xbuf.xi7.g": 1.1074},
}
# the run's frequency must lie this close to 800 MHz for the scaling to stand
PULL = 0.02
RECORD = "phases.txt"
POINTS = "points.txt"
SPACINGS = "spacings.csv"
RING = [f"v({side}{stage})" for stage in range(4) for side in "pn"]
CLOCKS = [f"v(clk{k})" for k in range(PHASES)]
# fast-hot crossings, run with the ff_cold corner's transistors and passives at 125 C, vint and vprop at
# vmid: band 3 at 1.89 V, where the converter's fault was found (the band nearest 800 MHz there on the
# converter before its mend), and band 4 at 1.71 V (bands 3, 4 and 5 at about 740, 790 and 860 MHz, hand
# runs of this deck); the ring starts from the kick, the coupling network settles within HOT_SETTLE and
# the outputs are judged over the rest of HOT_STOP, at HOT_STEPS time points a cycle
HOT_CORNER = "ff_cold"
HOT_TEMP = 125
HOT_CASES = {"1v89": (1.89, 3), "1v71": (1.71, 4)}
HOT_STOP = 80e-9
HOT_SETTLE = 30e-9
HOT_STEPS = 50
HOT_NSEL = 4
HOT_OUTPUTS = CLOCKS + ["v(clkdiv)"]
HOT_SAVES = ["v(p0)", "v(n0)"] + HOT_OUTPUTS + ["v(prescaled)", "v(div_out)"]
# a full swing: under 10% and over 90% of the supply between two rising crossings of half of it
HOT_LOW = 0.1
HOT_HIGH = 0.9


class BenchError(RuntimeError):
    pass


class Unsettled(BenchError):
    """No two successive windows of a record agree."""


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


def start_line(vdd, state=None):
    """.ic of a deck: the nodes of a state, or the kick that starts the ring from rest."""
    if state:
        return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items())
    return f".ic v(p0)={vdd} v(n0)={vdd - 0.6}"


def search_lines(vdd, start):
    """From $band = start and vint at vmid, the band walk and the slope point; $band and $vnow end at
    the band and integral voltage for 800 MHz, also written into POINTS as the record line."""
    low, middle, high = window(vdd)
    lines = [f"set band = {start}", f"set vnow = {middle:.6g}", f"set estimate = {PERIOD:.6g}"]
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
              'set vnow = "$&vstar"',
              f'echo "record $band $vnow" >> {POINTS}']
    return lines


def record_span(windows, from_state):
    """Start and stop of the record in seconds. From a state at a rising clk0 edge, clk0 rises about
    every period from the start, so the record starts just before the edge that ends the settling
    time and stops just after the last window's end, for a run within PULL of 800 MHz; from the kick
    the first edge may come up to a cycle after the start."""
    if from_state:
        return ((STATE_SETTLE_CYCLES - 0.15) * PERIOD,
                (STATE_SETTLE_CYCLES + WINDOW_CYCLES * windows + 0.45) * PERIOD)
    return SETTLE_CYCLES * PERIOD, (SETTLE_CYCLES + WINDOW_CYCLES * windows + 1.3) * PERIOD


def deck(header, netlist, vdd, start=None, preset=None, state=None, windows=WINDOWS, record=True, slope=None,
         tune_only=False):
    """The drawn ring, the buffer bank with its dummies and the bias block, each output
    loaded by two inv_4 inputs and 5 fF (the vco bench's circuit), tuned to 800 MHz as calibration and
    the loop tune it, one mismatch sample a run.

    With a start band the deck searches: with vint and vprop at vmid it walks from the start band, one
    band a step, until two neighbouring bands bracket 800 MHz and keeps the nearer, as the nearest-band
    step of calibration does. In that band a second point at the window end on the target's side gives
    the slope, and the integral voltage for 800 MHz follows by linear interpolation. With a preset
    (band, vint) it does not search; with a slope as well, the record stops after TUNE_CYCLES and moves
    vint once by the ring's frequency error over the slope, and with tune_only it ends there. The
    record, a transient at that band and voltage, holds the eight outputs; the deck starts from a state
    (START_STATE) or from the kick. The loop would hold the period at 1.25 ns exactly; the run's period
    is left within PULL of it and the spacings are scaled to add up to 1.25 ns. That assumes every
    spacing moves in proportion to the period: it holds for the ring's stage delays, while a difference
    of two buffer delays does not scale, so that part of the error is off by the relative frequency
    error, printed as f_mhz: the search alone leaves up to 2.7% (821.5 MHz at ss_hot; the walk's
    one-cycle periods read a little long, and the window's curve bends between vmid and the slope
    point), one tuning move within 0.3% (798.55 to 801.82 MHz over the three corners' runs)."""
    saves = RING + CLOCKS + ["i(vbank)"]
    lines = [vco_bench.circuit(header, netlist, vdd, bank_supply=True), start_line(vdd, state),
             ".options method=trap klu", ".control", "set num_threads=1", "save " + " ".join(saves)]
    if preset is None:
        lines += search_lines(vdd, start)
    else:
        lines += [f"set band = {int(preset[0])}", f"set vnow = {float(preset[1]):.6g}"]
    if record:
        tstart, tstop = record_span(windows, bool(state))
        lines += band_lines(vdd) + ["alter vint dc=$vnow", f"let tmax = {PERIOD / STEPS:.6g}"]
        if slope is None:
            lines += [f"tran $&tmax {tstop:.6g} {tstart:.6g} $&tmax"]
        else:
            low, _, high = window(vdd)
            lines += [f"stop when time > {TUNE_CYCLES * PERIOD:.6g}",
                      f"tran $&tmax {tstop:.6g} 0 $&tmax",
                      "meas tran ta when v(p0)=v(n0) rise=1",
                      "meas tran tb when v(p0)=v(n0) rise=2",
                      "let fring = 1/(tb-ta)",
                      f"let vtuned = $vnow + (fring - {F_TARGET:.6g})/({-slope:.6g})",
                      f"if vtuned < {low:.6g}", f"let vtuned = {low:.6g}", "end",
                      f"if vtuned > {high:.6g}", f"let vtuned = {high:.6g}", "end",
                      f'echo "tuned $band $vnow $&fring $&vtuned" >> {POINTS}']
            if not tune_only:
                lines += ['set vnow = "$&vtuned"', "alter vint dc=$vnow", "delete all", "resume"]
        if not tune_only:
            lines += [f"wrdata {RECORD} {' '.join(saves)}"]
    lines += [".endc", ".end"]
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


def read_tuned(path):
    """Integral voltage that a tuned record moved to, from its line in POINTS."""
    lines = [line.split() for line in open(path)] if os.path.exists(path) else []
    tuned = [float(words[4]) for words in lines if words and words[0] == "tuned" and len(words) == 5]
    if len(tuned) != 1:
        raise BenchError(f"{path}: the record wrote no tuned integral voltage")
    return tuned[0]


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


def analyse(folder, vdd, after=0.0):
    """Figures of the record in folder, from its time points at or after `after`."""
    data = ngspice.read_columns(os.path.join(folder, RECORD), RING + CLOCKS + ["bank"])
    if after > 0:
        inside = data["scale"] >= after
        data = {name: values[inside] for name, values in data.items()}
    t = data["scale"]
    rising = [measure.edge_times(t, data[name], vdd / 2) for name in CLOCKS]
    falling = [measure.edge_times(t, data[name], vdd / 2, rising=False) for name in CLOCKS]
    try:
        errors, start = measure.settled_spacings(rising, PERIOD, WINDOW_CYCLES, AGREE)
    except ValueError as failure:
        raise Unsettled(str(failure)) from failure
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


def record(header, netlist, folder, vdd, band, vint, state, slope=None):
    """The record at a band and integral voltage from a state, analysed: FIRST_WINDOWS windows, run
    again with WINDOWS where no two agree. Returns the analysis, the windows the record held and the
    integral voltage it ended at (tuned where a slope is given)."""
    points = os.path.join(folder, POINTS)
    for windows, name in ((FIRST_WINDOWS, "phases"), (WINDOWS, "phases_longer")):
        if slope is not None and os.path.exists(points):
            os.remove(points)
        ngspice.run(deck(header, netlist, vdd, preset=(band, vint), state=state, windows=windows, slope=slope),
                    folder, name)
        tuned = read_tuned(points) if slope is not None else vint
        try:
            return analyse(folder, vdd, after=record_span(windows, True)[0]), windows, tuned
        except Unsettled:
            if windows == WINDOWS:
                raise


def hot_deck(header, netlist, vdd, band):
    """The ring, bias and converter bank as in the record deck, with the prescaler and the static
    divider (N = 16, out of reset) on clkdiv as in the top level: the buffer on the prescaler's output,
    a clkbuf_1 input on pre and on div_out, the top level's wire loads; static controls through 1 kohm.
    Run from the kick at HOT_TEMP."""
    middle = window(vdd)[1]
    text = vco_bench.circuit(header, netlist, vdd, divider_load=False)
    controls = [f"v{name} {name}_s 0 {vdd if bit else 0}\nr{name} {name}_s {name} 1k"
                for name, bit in (("nsel0", HOT_NSEL & 1), ("nsel1", HOT_NSEL >> 1 & 1), ("nsel2", HOT_NSEL >> 2 & 1),
                                  ("div_rst", 0))]
    lines = [text, *controls,
             "* the prescaler and the static divider on clkdiv, as in the top level",
             "xpre clkdiv mc prescaled vdd 0 div_tspc",
             "xdiv prescaled mc nsel0 nsel1 nsel2 div_rst div_out vdd 0 div_static",
             "xprebuf prescaled 0 0 vdd vdd pre sky130_fd_sc_hd__clkbuf_1",
             "xlpre pre 0 0 vdd vdd opre sky130_fd_sc_hd__clkbuf_1",
             "xldivout div_out 0 0 vdd vdd odivout sky130_fd_sc_hd__clkbuf_1",
             "cw_mc mc 0 5f", "cw_prescaled prescaled 0 5f", "cw_pre pre 0 15f", "cw_div_out div_out 0 15f",
             f".temp {HOT_TEMP}", start_line(vdd), ".options method=trap klu", ".control", "set num_threads=1",
             "save " + " ".join(HOT_SAVES), *vco_bench.band_lines(vdd, band), f"alter vint dc={middle:.6g}",
             f"alter vprop dc={middle:.6g}", f"tran {PERIOD / HOT_STEPS:.6g} {HOT_STOP:.6g} 0 {PERIOD / HOT_STEPS:.6g}",
             f"wrdata hot.txt {' '.join(HOT_SAVES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hot_figures(folder, vdd):
    """Full-swing cycles of each output and of clkdiv as a share of the ring's cycles after
    HOT_SETTLE, with the swings, duty cycles and the prescaler's and divider's cycles; the ring's cycles
    are those of p0 - n0 through zero that swing past 10 mV either way."""
    data = ngspice.read_columns(os.path.join(folder, "hot.txt"), HOT_SAVES)
    inside = data["scale"] >= HOT_SETTLE
    t = data["scale"][inside]
    differential = data["v(p0)"][inside] - data["v(n0)"][inside]
    ring = measure.full_swing_cycles(t, differential, 0.0, -0.01, 0.01)
    if ring < 10:
        raise BenchError(f"the ring makes {ring} cycles after {HOT_SETTLE * 1e9:g} ns, 10 needed")
    shares, swings, duties = {}, [], []
    for name in HOT_OUTPUTS:
        v = data[name][inside]
        shares[name] = measure.full_swing_cycles(t, v, vdd / 2, HOT_LOW * vdd, HOT_HIGH * vdd) / ring
        swings.append(float(np.ptp(v)))
        duties.append(float(np.mean(v > vdd / 2)))
    divided = {name: measure.full_swing_cycles(t, data[name][inside], vdd / 2, HOT_LOW * vdd, HOT_HIGH * vdd)
               for name in ("v(prescaled)", "v(div_out)")}
    frequency = measure.frequency(measure.edge_times(t, differential, 0.0))
    return {"ring_cycles": ring, "f_mhz": frequency / 1e6, "clock_pct": 100 * min(shares.values()),
            "worst": min(shares, key=shares.get), "swing_min_v": min(swings), "duty_min_pct": 100 * min(duties),
            "duty_max_pct": 100 * max(duties), "prescaler_cycles": divided["v(prescaled)"],
            "divider_cycles": divided["v(div_out)"]}


def hot_crossings(header, netlist, folder):
    """Both fast-hot decks with their figures, and the smaller clock share of the two as hot_clock_pct."""
    worst = None
    for tag, (vdd, band) in HOT_CASES.items():
        run = os.path.join(folder, f"hot_{tag}")
        log = ngspice.run(hot_deck(header, netlist, vdd, band), run, "hot")
        ran = ngspice.analysis_temperatures(log)
        if any(abs(found - HOT_TEMP) > 1e-6 for found in ran):
            raise BenchError(f"{run}: the deck ran at {ran} C, not at {HOT_TEMP} C")
        found = hot_figures(run, vdd)
        print(f"# fast-hot {vdd} V band {band}: {found['ring_cycles']} ring cycles ({found['f_mhz']:.1f} MHz), "
              f"worst output {found['worst']}", file=sys.stderr)
        for name in ("clock_pct", "swing_min_v", "duty_min_pct", "duty_max_pct", "f_mhz"):
            print(f"hot_{tag}_{name} = {found[name]:.4g}")
        print(f"hot_{tag}_prescaler_cycles = {found['prescaler_cycles']}")
        print(f"hot_{tag}_divider_cycles = {found['divider_cycles']}")
        print(f"hot_{tag}_ring_cycles = {found['ring_cycles']}")
        worst = found["clock_pct"] if worst is None else min(worst, found["clock_pct"])
    print(f"hot_clock_pct = {worst:.4g}")


def main():
    header, netlist, folder, vdd, corner = environment("phases")
    os.makedirs(folder, exist_ok=True)
    points = os.path.join(folder, POINTS)
    if os.path.exists(points):
        os.remove(points)
    start = START_BAND.get(corner, MIDDLE_BAND)
    state = START_STATE.get(corner)
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    walk, slope, windows = [], None, WINDOWS
    if state is None:
        # no state for the corner: search and record in one deck from the kick
        ngspice.run(deck(header, netlist, vdd, start), folder, "phases")
        walk, slope, (band, vint) = read_points(points)
        found = analyse(folder, vdd)
    else:
        if mismatch:
            band, vint = PRESET[corner]
            found, windows, vint = record(header, netlist, folder, vdd, band, vint, state, SLOPE[corner])
        else:
            ngspice.run(deck(header, netlist, vdd, start, record=False), folder, "search")
            walk, slope, (band, vint) = read_points(points)
            # the search's vint lies up to 0.1 V from 800 MHz (ss_hot, 821.5 MHz), a move after which the
            # record's few cycles do not settle, so one short run from the state tunes it first
            ngspice.run(deck(header, netlist, vdd, preset=(band, vint), state=state, slope=SLOPE[corner],
                             tune_only=True), folder, "tune")
            vint = read_tuned(points)
            found, windows, vint = record(header, netlist, folder, vdd, band, vint, state, SLOPE[corner])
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
               "window_start_s": found["start"], "record_windows": windows, "searched": bool(walk),
               "cpu_s": vco_bench.cpu_seconds()}
    with open(os.path.join(folder, "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    origin = f"from {start} ({len(walk)} walk runs)" if walk else "preset"
    print(f"# band {band} {origin}, vint {vint:.4f} V, {frequency / 1e6:.2f} MHz "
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
    if corner == HOT_CORNER and not mismatch:
        hot_crossings(header, netlist, folder)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, BenchError, ValueError) as failure:
        print(f"phases bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
