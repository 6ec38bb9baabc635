import concurrent.futures
import json
import os
import re
import resource
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import kit, measure, ngspice  # noqa: E402

BLOCKS = os.path.join(ROOT, "benches", "blocks")
PACKAGE = os.path.join(ROOT, "rtl", "nutclk_pkg.sv")
REFERENCE_PERIOD = 20e-9
TOLERANCE = 0.005
WORKERS = 2

# process crossed with the passives: ss transistors with fast passives, ff with slow ones
PASSIVES = {"ss_hot_rc_low": ("ss_hot", "low"), "ff_cold_rc_high": ("ff_cold", "high")}
BLOCK_CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot_rc_low", "ff_cold_rc_high")
BAND_CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
BAND_PAIRS = ((7, 8), (0, 15))

# band edge at 100 ns and back at the second time; the final period is the mean over the last 50 ns
# of each step. The ring at ss_cold has a slow tail, so its steps last 1 us, at 50 steps a cycle of
# its faster band there.
FIRST_STEP = 100e-9
FINAL_WINDOW = 50e-9
BAND_RUNS = {"ss_cold": (1.1e-6, 2.1e-6, {(7, 8): "28p", (0, 15): "19p"})}
BAND_RUN = (350e-9, 600e-9, {(7, 8): "14p", (0, 15): "10p"})

# the divider and the pfd hold no kit resistor or capacitor, so a passive crossing moves only their load
# or input: the divider sees a slower ring at ff_cold_rc_high than at ff_cold
SKIPPED = {
    ("div", "ff_cold_rc_high"): "no kit passives, and band 15 is slower than at ff_cold",
    ("pfd", "ss_hot_rc_low"): "no kit passives, run at ss_hot in CI",
    ("pfd", "ff_cold_rc_high"): "no kit passives, run at ff_cold in CI",
}

CPI_LIMIT, CPP_LIMIT = 2.0, 10.0
VREF_SHIFT = 20.0
COVER_LOW, COVER_HIGH = 600.0, 800.0


def header(corner):
    if corner in kit.CORNERS:
        return kit.header(corner)
    base, level = PASSIVES[corner]
    _, res, cap, _, _ = kit.CORNERS[base]
    text = kit.header(base).replace(f"* {base}\n", f"* {corner}\n", 1)
    text = text.replace(f"parameters_res_{res}.spice", f"parameters_res_{level}.spice")
    text = text.replace(f"parameters_cap_{cap}.spice", f"parameters_cap_{level}.spice")
    text = text.replace(f"res_{res}__cap_{cap}", f"res_{level}__cap_{level}")
    for name in (f"parameters_res_{level}.spice", f"parameters_cap_{level}.spice", f"res_{level}__cap_{level}.spice"):
        if name not in text:
            raise RuntimeError(f"header of {corner} lacks {name}")
    return text


def cells():
    text = [f".include {kit.CELLS}\n"]
    for name in sorted(os.listdir(os.path.join(ROOT, "circuits"))):
        if name.endswith(".spice"):
            text.append(open(os.path.join(ROOT, "circuits", name)).read())
    return "".join(text)


def deck(block, parameters=None):
    text = open(os.path.join(BLOCKS, block + ".sp")).read()
    for line, replacement in (parameters or {}).items():
        if text.count(line + "\n") != 1:
            raise RuntimeError(f"{block}.sp has no single line '{line}'")
        text = text.replace(line + "\n", replacement + "\n")
    return text


def simulate(folder, corner, block, parameters=None):
    """Run one block deck at a corner; return its figures, its log and an error or None."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "kit.spice"), "w") as handle:
        handle.write(header(corner))
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells())
    start = time.perf_counter()
    error = None
    try:
        ngspice.run(deck(block, parameters), folder, block)
    except ngspice.SimulationError as failure:
        error = str(failure)
    wall = time.perf_counter() - start
    log = os.path.join(folder, block + ".log")
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    print(f"{corner:16s} {os.path.basename(folder):14s} {wall:7.1f} s{'  ' + error if error else ''}", flush=True)
    stopped = bool(error) and not re.search(r"(out of interval|failed!?)\s*$", text, re.M | re.I)
    return {"figures": ngspice.measures(text), "error": error, "stopped": stopped, "wall": wall}


def package_value(name):
    match = re.search(rf"localparam\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*;", open(PACKAGE).read())
    if not match:
        raise RuntimeError(f"{name} not found in the control package")
    return int(match.group(1))


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


def band_case(folder, corner, pair):
    band_a, band_b = pair
    second, stop, steps = BAND_RUNS.get(corner, BAND_RUN)
    parameters = {".param band_a=7 band_b=8 step=20p edge=100p":
                  f".param band_a={band_a} band_b={band_b} step={steps[pair]} edge=100p",
                  ".param t_first=100n t_second=350n t_stop=600n":
                  f".param t_first={FIRST_STEP:.4g} t_second={second:.4g} t_stop={stop:.4g}"}
    result = simulate(folder, corner, "vco_band", parameters)
    if not result["error"]:
        result["steps"] = band_steps(folder, corner, pair)
    return result


def band_steps(folder, corner, pair):
    band_a, band_b = pair
    second, stop, _ = BAND_RUNS.get(corner, BAND_RUN)
    steps = []
    path = os.path.join(folder, "band.txt")
    names = ["diff", "b0", "b1", "b2", "b3", "vint", "vprop"]
    data = ngspice.read_columns(path, names)
    t = data["scale"]
    vdd = kit.CORNERS[corner][3]
    for start, end, before, after in ((FIRST_STEP, second, band_a, band_b), (second, stop, band_b, band_a)):
        step = {"from": before, "to": after}
        window = (t >= start - 1e-9) & (t <= end)
        crossings = []
        for bit, (old, new) in enumerate(zip(band_bits(before), band_bits(after))):
            if old != new:
                crossings.append(measure.edge_times(t[window], data[f"b{bit}"][window], vdd / 2, rising=new > old)[0])
        t_edge = min(crossings)
        try:
            edges = measure.edge_times(t, data["diff"], 0.0)
            settle, frequency = measure.settling(edges, t_edge, end - FINAL_WINDOW, end, TOLERANCE)
            step["settle_ns"] = settle * 1e9
            step["frequency_mhz"] = frequency / 1e6
        except ValueError as failure:
            step["failure"] = str(failure)
        inside = (t > t_edge) & (t < end)
        step["vprop_excursion_mv"] = float(np.max(np.abs(data["vprop"][inside] - data["vprop"][inside][-1]))) * 1e3
        steps.append(step)
    return steps


def corner_chain(base, corner):
    """Loop filter first: its taps set vint for the band ends, and band 15 at vlo sets the divider's input."""
    results = {"loop_filter": simulate(os.path.join(base, "loop_filter"), corner, "loop_filter")}
    taps = results["loop_filter"]["figures"]
    results["vco"] = simulate(os.path.join(base, "vco"), corner, "vco")
    for name, band, tap in (("vco_band0_vhi", 0, "lf_vhi_v"), ("vco_band15_vlo", 15, "lf_vlo_v")):
        if tap not in taps:
            results[name] = {"figures": {}, "error": f"no {tap} from the loop filter bench", "stopped": True, "wall": 0.0}
            continue
        parameters = {".param band=4": f".param band={band}", ".param vint_level={0.264*vdd}": f".param vint_level={taps[tap]}"}
        results[name] = simulate(os.path.join(base, name), corner, "vco", parameters)
    top = results["vco_band15_vlo"]["figures"].get("f_mhz")
    if ("div", corner) in SKIPPED:
        results["div"] = skipped("div", corner)
    elif top:
        results["div"] = simulate(os.path.join(base, "div"), corner, "div", {".param ftop_ring=0": f".param ftop_ring={top * 1e6:.4g}"})
    else:
        results["div"] = {"figures": {}, "error": "no band 15 frequency for the divider's input", "stopped": False, "wall": 0.0}
    return results


def skipped(block, corner):
    return {"figures": {}, "error": None, "stopped": False, "wall": 0.0, "skipped": SKIPPED[(block, corner)]}


def run_all(build):
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for corner in BAND_CORNERS:
            for pair in BAND_PAIRS:
                folder = os.path.join(build, "band", corner, f"{pair[0]}_{pair[1]}")
                jobs[("band", corner, pair)] = pool.submit(band_case, folder, corner, pair)
        for corner in BLOCK_CORNERS:
            base = os.path.join(build, "blocks", corner)
            jobs[("chain", corner)] = pool.submit(corner_chain, base, corner)
            for block in ("bias", "cml2cmos", "pfd", "cp"):
                if (block, corner) not in SKIPPED:
                    jobs[("block", corner, block)] = pool.submit(simulate, os.path.join(base, block), corner, block)
        results = {key: job.result() for key, job in jobs.items()}
    for block, corner in SKIPPED:
        if block != "div":
            results[("block", corner, block)] = skipped(block, corner)
    return results


def number(value, digits=3):
    if value is None:
        return "none"
    return f"{value:.{digits}g}" if abs(value) < 1e4 else f"{value:.0f}"


def worst_of(figures, names):
    values = [figures[name] for name in names if name in figures]
    return max(values, key=abs) if len(values) == len(names) else None


def block_rows(results, corner):
    """Figures and a verdict per block at one corner: (block, [(figure, text)], verdict)."""
    rows = []

    # a failed measure shows as a missing figure; only a simulator that stopped counts as an error
    def get(block):
        result = results[block]
        return result["figures"], result["error"] if result.get("stopped") else None

    figures, error = get("bias")
    currents = [figures.get(f"ib_{name}_ua") for name in ("vco", "buf", "cpp", "cpi", "lf")]
    changes = [figures.get(f"ib_{name}_change_0v4_to_1v0_pct") for name in ("vco", "buf", "cpp", "cpi", "lf")]
    startup = figures.get("startup_90pct_us")
    works = not error and all(c and c > 0 for c in currents) and startup is not None and startup < 2 \
        and all(c is not None and abs(c) < 10 for c in changes)
    rows.append(("bias", [("ib_vco, ib_buf, ib_cpi (µA)", ", ".join(number(c) for c in currents[:2] + currents[3:4])),
                          ("largest output change, 0.4 to 1.0 V (%)", number(worst_of(figures, [f"ib_{n}_change_0v4_to_1v0_pct" for n in ("vco", "buf", "cpp", "cpi", "lf")]))),
                          ("start-up to 90% after a 1 µs ramp (µs)", number(startup))],
                 works, "currents present, start-up under 2 µs, compliance change under 10%", error))

    figures, error = get("cml2cmos")
    skews = [figures.get(f"skew{k}_ps") for k in range(1, 8)]
    duty = figures.get("duty_pct")
    works = not error and all(s is not None for s in skews) and duty is not None and 40 < duty < 60
    rows.append(("cml2cmos", [("delay rise, fall (ps)", f"{number(figures.get('delay_rise_ps'))}, {number(figures.get('delay_fall_ps'))}"),
                              ("duty of clk0 (%)", number(duty)),
                              ("largest skew from the ideal phase (ps)", number(worst_of(figures, [f"skew{k}_ps" for k in range(1, 8)]))),
                              ("bank power (mW)", number(figures["bank_power_uw"] / 1e3 if "bank_power_uw" in figures else None))],
                 works, "eight phases switch, duty 40 to 60%", error))

    figures, error = get("pfd")
    gains = [figures.get("path_gain_prop_fc_per_ns"), figures.get("path_gain_int_fc_per_ns")]
    works = not error and figures.get("pfd_overlap_up_ps") is not None and all(g is not None for g in gains) \
        and figures.get("pfd_en_low_max_v", 1) < 0.2
    rows.append(("pfd", [("reset overlap, reset delay (ps)", f"{number(figures.get('pfd_overlap_up_ps'))}, {number(figures.get('pfd_reset_delay_ps'))}"),
                         ("charge gain prop, int (fC/ns)", ", ".join(number(g) for g in gains)),
                         ("static offset (ps)", number(figures.get("path_static_offset_ps")))],
                 works, "both outputs pulse, charge gains measured, outputs low while disabled", error))

    figures, error = get("cp")
    cpi = worst_of(figures, [f"cpi_mis_c{c}_{e}_pct" for c in (1, 33, 63) for e in ("max", "min")])
    cpp = worst_of(figures, [f"cpp_mis_c{c}_{e}_pct" for c in (1, 33, 63) for e in ("max", "min")])
    works = not error and cpi is not None and cpp is not None and abs(cpi) <= CPI_LIMIT and abs(cpp) <= CPP_LIMIT
    rows.append(("cp", [("cp_prop up, dn at code 33 (µA)", f"{number(figures.get('cpp_up_c33_ua'), 4)}, {number(figures.get('cpp_dn_c33_ua'), 4)}"),
                        ("cp_int up, dn at code 33 (µA)", f"{number(figures.get('cpi_up_c33_ua'), 4)}, {number(figures.get('cpi_dn_c33_ua'), 4)}"),
                        ("worst up against dn over the window, int, prop (%)", f"{number(cpi)}, {number(cpp)}")],
                 works, f"up against dn within {CPI_LIMIT:g}% (int, vlo to vhi) and {CPP_LIMIT:g}% (prop, 0.2 to 0.8 V) at codes 1, 33, 63", error))

    figures, error = get("loop_filter")
    settle = [figures.get("lf_force_settle_lo_ns"), figures.get("lf_force_settle_hi_ns")]
    force_wait = package_value("FORCE_WAIT") * REFERENCE_PERIOD * 1e9
    loads = [figures.get("lf_vref_sink50_mv"), figures.get("lf_vref_source50_mv")]
    works = not error and all(s is not None and s < force_wait for s in settle) and figures.get("lf_vmid_v") is not None \
        and all(shift is not None and abs(shift) < VREF_SHIFT for shift in loads)
    rows.append(("loop_filter", [("vlo, vmid, vhi (V)", ", ".join(number(figures.get(f"lf_{n}_v")) for n in ("vlo", "vmid", "vhi"))),
                                 ("Rp (kΩ), Ci (pF), Cp (pF)", ", ".join(number(figures.get(n)) for n in ("lf_rp_kohm", "lf_ci_pf", "lf_cp_pf"))),
                                 ("vref output resistance at 10 MHz (Ω)", number(figures.get("lf_vref_rout_10meg_ohm"))),
                                 ("vref shift under 50 µA sunk, sourced (mV)", ", ".join(number(shift) for shift in loads)),
                                 ("force settling to 1 mV, down, up (ns)", ", ".join(number(s) for s in settle))],
                 works, f"taps present, vref within {VREF_SHIFT:g} mV under 50 µA, force settles within FORCE_WAIT ({force_wait:.0f} ns)", error))

    middle, low, high = (results[name]["figures"].get("f_mhz") for name in ("vco", "vco_band0_vhi", "vco_band15_vlo"))
    errors = [results[name]["error"] for name in ("vco", "vco_band0_vhi", "vco_band15_vlo") if results[name].get("stopped")]
    works = middle is not None and low is not None and high is not None and low <= COVER_LOW and high >= COVER_HIGH
    rows.append(("vco", [("band 4 at vmid (MHz)", number(middle, 4)),
                         ("band 0 at vhi, band 15 at vlo (MHz)", f"{number(low, 4) if low else 'no oscillation'}, {number(high, 4) if high else 'no oscillation'}"),
                         ("swing at p0, ring power, band 4 (mV, mW)", f"{number(results['vco']['figures'].get('swing_mv'))}, {number(results['vco']['figures'].get('ring_mw'))}")],
                 works, f"all three oscillate, band 0 at vhi ≤ {COVER_LOW:g} MHz, band 15 at vlo ≥ {COVER_HIGH:g} MHz",
                 "; ".join(errors) or None))

    figures, error = get("div")
    ratios = [figures.get(f"ratio_top_n{n}") for n in range(12, 17)]
    cycles = [figures.get(f"cycle_error_top_n{n}") for n in range(12, 17)]
    margin = figures.get("mc_margin_top_ps")
    works = not error and all(r is not None and abs(r - n) < 0.01 for r, n in zip(ratios, range(12, 17))) \
        and all(c is not None and c < 0.01 for c in cycles) and margin is not None and margin > 0 \
        and figures.get("ratio_n16") is not None and abs(figures["ratio_n16"] - 16) < 0.01
    rows.append(("div", [("input, band 15 at vlo (MHz)", number(figures.get("ftop_mhz"), 4)),
                         ("ratios N = 12 to 16 at that input", ", ".join(number(r, 4) for r in ratios)),
                         ("least mc edge to clock edge (ps)", number(margin)),
                         ("clock to output at 800 MHz, N = 16 (ps)", number(figures.get("delay_clk_to_out_ps")))],
                 works, "every ratio right at the top band's frequency and at 800 MHz", error))
    return rows


def report(results):
    band_wait = package_value("BAND_WAIT")
    divider_reset = package_value("DIVIDER_RESET")
    wait_ns = band_wait * REFERENCE_PERIOD * 1e9
    gate_ns = (band_wait + divider_reset + 0.5) * REFERENCE_PERIOD * 1e9
    lines = ["# Crossing runs (schematic)", "",
             f"Run on {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}, outside CI.", "",
             "## Ring settling after a band step", "",
             f"Time from the band bits' edge (kit buffer output at vdd/2) until every ring period stays within "
             f"{TOLERANCE * 100:g}% of its final value (mean over the last {FINAL_WINDOW * 1e9:.0f} ns of the step). "
             f"BAND_WAIT is {band_wait} reference cycles ({wait_ns:.0f} ns); the count gate opens "
             f"{gate_ns:.0f} ns after the band write.", "",
             "| corner | step | final frequency (MHz) | settling (ns) | margin to BAND_WAIT (ns) | vprop excursion (mV) |",
             "|---|---|---|---|---|---|"]
    worst = None
    for corner in BAND_CORNERS:
        for pair in BAND_PAIRS:
            result = results[("band", corner, pair)]
            if result["error"] or "steps" not in result:
                lines.append(f"| {corner} | {pair[0]} ↔ {pair[1]} | simulation failed | | | |")
                continue
            for step in result["steps"]:
                name = f"{step['from']} → {step['to']}"
                if "failure" in step:
                    lines.append(f"| {corner} | {name} | {step['failure']} | | | {step['vprop_excursion_mv']:.1f} |")
                    continue
                margin = wait_ns - step["settle_ns"]
                lines.append(f"| {corner} | {name} | {step['frequency_mhz']:.1f} | {step['settle_ns']:.1f} | "
                             f"{margin:.1f} | {step['vprop_excursion_mv']:.1f} |")
                if worst is None or step["settle_ns"] > worst[0]:
                    worst = (step["settle_ns"], corner, name)
    if worst:
        lines += ["", f"Slowest settling: {worst[0]:.1f} ns ({worst[1]}, band {worst[2]}), "
                      f"{worst[0] / (REFERENCE_PERIOD * 1e9):.2f} reference cycles against BAND_WAIT {band_wait}; "
                      f"margin {wait_ns - worst[0]:.1f} ns."]

    lines += ["", "## Block benches at the crossings", "",
              "| block | figure | " + " | ".join(BLOCK_CORNERS) + " |",
              "|---|---|" + "---|" * len(BLOCK_CORNERS)]
    tables = {}
    for corner in BLOCK_CORNERS:
        merged = dict(results[("chain", corner)])
        for block in ("bias", "cml2cmos", "pfd", "cp"):
            merged[block] = results[("block", corner, block)]
        tables[corner] = block_rows(merged, corner)
    verdicts = []
    for index, (block, figures, _, rule, _) in enumerate(tables[BLOCK_CORNERS[0]]):
        for row, (name, _) in enumerate(figures):
            cells = [tables[corner][index][1][row][1] for corner in BLOCK_CORNERS]
            lines.append(f"| {block} | {name} | " + " | ".join(cells) + " |")
        cells = []
        for corner in BLOCK_CORNERS:
            merged = results[("chain", corner)] if block in ("loop_filter", "vco", "div") else None
            result = merged[block] if merged else results[("block", corner, block)]
            if result.get("skipped"):
                cells.append(f"not run ({result['skipped']})")
            else:
                cells.append("works" if tables[corner][index][2] else "**fails**")
        lines.append(f"| {block} | works ({rule}) | " + " | ".join(cells) + " |")
        for corner in BLOCK_CORNERS:
            error = tables[corner][index][4]
            if error:
                verdicts.append(f"- {block} at {corner}: {error}")
    if verdicts:
        lines += ["", "Simulations that stopped:", ""] + verdicts

    walls = [r["wall"] for r in results.values() if "wall" in r]
    walls += [r["wall"] for key, chain in results.items() if key[0] == "chain" for r in chain.values()]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines += ["", f"Simulations: {len(walls)}, simulator CPU time {(usage.ru_utime + usage.ru_stime) / 60:.1f} min."]
    return "\n".join(lines) + "\n"


def main(build):
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise SystemExit("SPICE_USERINIT_DIR must point at the kit's ngspice start-up settings")
    build = os.path.abspath(build)
    results = run_all(build)
    with open(os.path.join(build, "results.json"), "w") as handle:
        json.dump([[list(map(str, key)), value] for key, value in results.items()], handle, indent=1)
    text = report(results)
    with open(build + ".md", "w") as handle:
        handle.write(text)
    sys.stdout.write(text)

    # a failed measure is a result and stays in the table; a simulator that stopped is not
    runs = [result for key, result in results.items() if key[0] != "chain"]
    runs += [result for key, chain in results.items() if key[0] == "chain" for result in chain.values()]
    return 1 if any(result.get("stopped") for result in runs) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "crossings")))
