import argparse
import csv
import glob
import json
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import integration, model  # noqa: E402
from nutclk.bench import window  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
HD = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
HD_SPICE = os.path.join(HD, "spice", "sky130_fd_sc_hd.spice")
LIBERTY = os.path.join(HD, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
RESCAP = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "rescap", "res_typical__cap_typical__lin.spice")
INPUTS = ["ref_clk", "en", "div_rst", "nsel0", "nsel1", "nsel2", "force", "sel0", "sel1", "sel2",
          "b0", "b1", "b2", "b3", "c0", "c1", "c2", "c3", "c4", "c5"]
# the drawn vco cell, 104.2 by 50.85 µm (datasheet, "Drawn ring oscillator"), sets the overhead of
# wells, taps, guard rings and wiring on the raw footprints of its schematic
DRAWN_VCO_UM2 = 104.2 * 50.85
# the routed logic fills 47.2% of its core (flow bench), so placed cells take about twice their area
CELL_DENSITY = 0.5
JITTER_ROW_PS = 10.0
BAND = (10e3, 25e6)


def netlist():
    return "\n".join(open(path).read() for path in sorted(glob.glob(os.path.join(ROOT, "circuits", "*.spice"))))


def kit_mim():
    """camimc and cpmimc of the kit's typical corner, in F/µm² and F/µm."""
    values = {}
    with open(RESCAP) as handle:
        for line in handle:
            words = line.replace("=", " = ").split()
            if len(words) >= 4 and words[0] == "+" and words[1] in ("camimc", "cpmimc") and words[2] == "=":
                values[words[1]] = float(words[3])
    if set(values) != {"camimc", "cpmimc"}:
        raise SystemExit(f"{RESCAP}: camimc and cpmimc not found")
    return values["camimc"], values["cpmimc"]


def rows(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def inputs_table(leaves, cells, cell_ports):
    body = []
    for net in INPUTS:
        loads = integration.input_loads(leaves, net, cell_ports)
        named = [(block, model_name, pin) for block, _, model_name, pin, size in loads if size is None]
        gates = [size for *_, size in loads if size is not None]
        capacitance = sum(cells[model_name][1][pin] for _, model_name, pin in named)
        described = ", ".join(f"{model_name.replace('sky130_fd_sc_hd__', '')} {pin} ({block})"
                              for block, model_name, pin in named)
        if gates:
            blocks = sorted({block for block, *_ in loads})
            described = ", ".join(filter(None, [described, f"{len(gates)} transistor gates of {sum(gates):.3g} µm² "
                                                          f"in all ({', '.join(blocks)})"]))
        body.append([net, described, f"{capacitance * 1e15:.2f}" if named else "no cell"])
    return rows(["input", "drives", "cell pin capacitance, Liberty tt 25 °C 1.80 V (fF)"], body)


def areas_table(leaves, cells):
    areas = integration.block_areas(leaves, cells)
    vco = sum(areas["vco"].values())
    factor = DRAWN_VCO_UM2 / vco
    body, low_total, high_total = [], 0.0, 0.0
    for block in sorted(areas):
        if block == "vco":
            continue
        found = areas[block]
        devices = found.get("transistor", 0.0)
        passive = found.get("mim", 0.0) + found.get("resistor", 0.0)
        placed = found.get("cell", 0.0) / CELL_DENSITY
        low = devices + passive + placed
        high = devices * factor + passive + placed
        low_total += low
        high_total += high
        body.append([block, f"{devices:.0f}", f"{found.get('mim', 0.0):.0f}", f"{found.get('resistor', 0.0):.0f}",
                     f"{found.get('cell', 0.0):.0f}", f"{low:.0f} to {high:.0f}"])
    body.append(["undrawn blocks in all", "", "", "", "", f"{low_total:.0f} to {high_total:.0f}"])
    table = rows(["block", "transistors, raw (µm²)", "MIM (µm²)", "res_high_po (µm²)", "kit cells (µm²)",
                  "estimate (µm²)"], body)
    return table, factor, vco, areas


def model_run(folder):
    with open(os.path.join(folder, "parameters.json")) as handle:
        parameters = json.load(handle)
    with open(os.path.join(folder, "model.csv")) as handle:
        operating = list(csv.DictReader(handle))
    return parameters, operating


def drift_table(runs):
    body = []
    for folder in runs:
        parameters, operating = model_run(folder)
        blocks = parameters["blocks"]
        vdd, pushing = blocks["vdd"], blocks["pushing_mhz_per_v"] * 1e6
        low, _, high = window(vdd)
        for row in operating:
            down, up = integration.drift_held(float(row["vint_v"]), (low, high), float(row["kvi_mhz_per_v"]) * 1e6,
                                              pushing)
            body.append([blocks["corner"], row["n"], row["band"], f"{float(row['vint_v']):.3f}",
                         f"{float(row['kvi_mhz_per_v']):.1f}", f"{pushing / 1e6:.1f}",
                         f"−{down * 1e3:.0f}, +{up * 1e3:.0f}"])
    return rows(["corner", "N", "band", "lock vint (V)", "Kvi (MHz/V)", "pushing (MHz/V)",
                 "supply move held (mV)"], body)


def ripple_table(folder, jitter_ps, n="16"):
    parameters, _ = model_run(folder)
    loop = model.LoopParameters.from_dict(parameters["loops"][n])
    pushing = parameters["blocks"]["pushing_mhz_per_v"] * 1e6
    budget = math.sqrt(JITTER_ROW_PS ** 2 - jitter_ps ** 2) * 1e-12
    offsets = np.geomspace(BAND[0], BAND[1], 400)
    transfer = integration.supply_transfer(model.transfers(loop, offsets)["vco"], pushing, model.f_out(loop), offsets)
    amplitude = integration.allowed_ripple(transfer, budget)
    density = integration.allowed_density(offsets, transfer, budget)
    worst = int(np.argmin(amplitude))
    body = []
    for f in (10e3, 100e3, 1e6, offsets[worst], 10e6, 25e6):
        index = int(np.argmin(np.abs(offsets - f)))
        body.append([f"{offsets[index] / 1e6:.3g}", f"{transfer[index] * 1e9:.3g}", f"{amplitude[index] * 1e6:.3g}"])
    table = rows(["ripple frequency (MHz)", "output timing per supply volt (ns/V)", "allowed sine amplitude (µV)"], body)
    return table, budget, density, offsets[worst], amplitude[worst], pushing


def main():
    parser = argparse.ArgumentParser(description="integration figures: input loads, block areas, supply drift and ripple")
    parser.add_argument("--model-runs", nargs="*", default=[],
                        help="model bench run folders (parameters.json, model.csv), the first at tt")
    parser.add_argument("--jitter-ps", type=float, help="the jitter estimate at tt of the first model run")
    arguments = parser.parse_args()

    text = netlist()
    leaves = integration.flatten(text, "nutclk")
    names = sorted({leaf.model for leaf in leaves if integration.is_cell(leaf.model)})
    cells = integration.liberty(LIBERTY, names)
    with open(HD_SPICE) as handle:
        cell_ports = integration.ports(handle.read())
    print(inputs_table(leaves, cells, cell_ports))
    table, factor, vco, areas = areas_table(leaves, cells)
    print(table)
    per_area, per_edge = kit_mim()
    mims = integration.mim_capacitance(leaves, per_area, per_edge)
    print(f"vco raw footprint {vco:.0f} um2 against {DRAWN_VCO_UM2:.0f} drawn, overhead {factor:.2f}; "
          f"mim at {per_area * 1e15:.2f} fF/um2 and {per_edge * 1e15:.2f} fF/um: "
          + ", ".join(f"{block} {value * 1e12:.2f} pF" for block, value in sorted(mims.items())))
    if arguments.model_runs:
        print(drift_table(arguments.model_runs))
    if arguments.model_runs and arguments.jitter_ps is not None:
        table, budget, density, worst, amplitude, pushing = ripple_table(arguments.model_runs[0], arguments.jitter_ps)
        print(table)
        print(f"budget {budget * 1e12:.2f} ps rms, pushing {pushing / 1e6:.1f} MHz/V, least amplitude "
              f"{amplitude * 1e6:.1f} uV at {worst / 1e6:.3g} MHz, flat density {density * 1e9:.1f} nV/rtHz over "
              f"{BAND[0] / 1e3:.0f} kHz to {BAND[1] / 1e6:.0f} MHz")


if __name__ == "__main__":
    main()
