import json
import os
import re
import resource
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import model, ngspice, noise  # noqa: E402
from nutclk.bench import environment, window  # noqa: E402

# the kick share of the jitter estimate, then two at 4 and 8 times its charge: a departure that grows
# with the charge is the kicks' own nonlinearity, one that falls with it is numerical
SHARES = (noise.KICK_SHARE, 0.02, 0.04)
JITTER_N = "16"


def model_run(folder, corner, vdd):
    """Operating point, loop at N = 16 and jitter figures of a model bench run at this corner."""
    parameters = json.load(open(os.path.join(folder, "parameters.json")))
    if parameters["blocks"]["corner"] != corner or abs(parameters["blocks"]["vdd"] - vdd) > 1e-9:
        raise SystemExit(f"{folder}: the model run is at {parameters['blocks']['corner']}, "
                         f"{parameters['blocks']['vdd']} V, not {corner}, {vdd} V")
    operating = parameters["operating"][JITTER_N]
    loop = model.LoopParameters.from_dict(parameters["loops"][JITTER_N])
    summary = json.load(open(os.path.join(folder, "noise", "noise.json")))
    log = open(os.path.join(folder, "command.log"), errors="replace").read()
    line = re.search(r"^# jitter estimate by source \(ps\): (.*)$", log, re.M)
    if line is None:
        raise SystemExit(f"{folder}: no jitter estimate by source in command.log")
    parts = {name: float(value) * 1e-12 for name, value in re.findall(r"(\w+) ([-+0-9.eE]+)", line.group(1))}
    if "vco" not in parts:
        raise SystemExit(f"{folder}: no vco part in the jitter estimate")
    return int(operating["band"]), float(operating["vint_v"]), loop, summary, parts


def vco_jitter(loop, f, white, flicker):
    """The ring's part of the integrated jitter through the loop model."""
    timing = (white + flicker) / (2 * np.pi * f) ** 2
    psd = np.exp(np.interp(np.log(noise.GRID), np.log(f), np.log(timing)))
    sigma, _ = noise.jitter(lambda grid: {"vco": model.transfers(loop, grid)["vco"]}, {"vco": (noise.GRID, psd)})
    return sigma


def main():
    header, netlist, folder, vdd, corner = environment("isf check")
    if len(sys.argv) != 2:
        raise SystemExit("usage: isf_check.py MODEL_RUN_FOLDER")
    source = sys.argv[1]
    band, vint, loop, summary, parts = model_run(source, corner, vdd)
    vprop = window(vdd)[1]
    began = time.time()
    print(f"# ring at {corner}, band {band}, vint {vint:.6f} V, vprop {vprop:.4f} V (N = {JITTER_N} of {source})")

    base = noise.isf_reference(header, netlist, os.path.join(folder, "reference"), vdd, band, vint, vprop)
    instants, points = noise.cycle_points(base)
    cells, devices = noise.ring_cells(netlist)
    with ngspice.side_by_side() as runs:
        tasks = {share: runs.submit(noise.isf_kicks, header, netlist, os.path.join(folder, f"kicked_{share:g}"),
                                    vdd, band, vint, vprop, base, share) for share in SHARES[:2]}
        first = tasks[SHARES[0]]

        def cycle_noise():
            weights = noise.isf_weights(first.future.result()["coefficients"], base["edges"], instants,
                                        base["period"])
            return weights, noise.point_noise(header, netlist, os.path.join(folder, "points"), vdd, band, vint,
                                              vprop, points, weights)

        point_task = runs.submit(cycle_noise)
        for share in SHARES[2:]:
            tasks[share] = runs.submit(noise.isf_kicks, header, netlist, os.path.join(folder, f"kicked_{share:g}"),
                                       vdd, band, vint, vprop, base, share)
        found = {share: task.result() for share, task in tasks.items()}
        weights, (f, point_runs, transfers) = point_task.result()

    reference = found[SHARES[0]]
    rows = []
    others = sum(value ** 2 for name, value in parts.items() if name != "vco")
    for share, isf in found.items():
        share_weights = noise.isf_weights(isf["coefficients"], base["edges"], instants, base["period"])
        white, flicker, check, _ = noise.combine_ring(cells, devices, share_weights, point_runs, transfers)
        if share == SHARES[0] and not 0.9 < check < 1.1:
            raise ngspice.SimulationError(f"the rebuilt cell-device noise is {check:.3f} of the noise with ISF weights")
        sigma = vco_jitter(loop, f, white, flicker)
        departures, gain = noise.kick_departure(reference["phases"], reference["sensitivity"], isf["phases"],
                                                isf["sensitivity"], reference["coefficients"])
        rows.append({"share": share, "isf": isf, "departures": departures, "gain": gain, "vco": sigma,
                     "total": float(np.sqrt(others + sigma ** 2)), "check": check})
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = cpu.ru_utime + cpu.ru_stime

    kicks = len(reference["phases"])
    with open(os.path.join(folder, "isf_check.csv"), "w") as handle:
        names = ["kick", "node", "charge_share"]
        for row in rows:
            tag = f"{row['share']:g}"
            names += [f"phase_{tag}", f"charge_fc_{tag}", f"shift_ps_{tag}", f"sensitivity_s_per_c_{tag}",
                      f"departure_{tag}"]
        handle.write(",".join(names) + "\n")
        for k in range(kicks):
            values = [str(k), reference["nodes"][k], "0.5" if k == kicks - 1 else "1"]
            for row in rows:
                isf = row["isf"]
                values += [f"{isf['phases'][k]:.5f}", f"{isf['charges'][k] * 1e15:.5f}",
                           f"{isf['shifts'][k] * 1e12:.5f}", f"{isf['sensitivity'][k]:.5g}",
                           f"{row['departures'][k]:.5f}"]
            handle.write(",".join(values) + "\n")

    ci = summary
    lines = [f"Kick linearity of the ring's ISF, extracted ring at {corner}, band {band}, vint {vint:.4f} V, "
             f"vprop {vprop:.4f} V (operating point and loop at N = {JITTER_N} from {source}); "
             f"node capacitance {base['capacitance'] * 1e15:.1f} fF, swing {base['swing'] * 1e3:.1f} mV, "
             f"period {base['period'] * 1e12:.2f} ps; {kicks} kicks, the last at half charge.", "",
             f"| kick share | charge (fC) | largest shift (ps) | rms shift (ps) | gain on the {SHARES[0]:g} kicks | "
             "departure rms | departure largest | half kick difference | ISF rms (s/C) | ISF mean (s/C) | "
             "fit residual | vco jitter (ps) | total (ps) |",
             "|" + "---|" * 13]
    for row in rows:
        isf, full = row["isf"], slice(0, kicks - 1)
        lines.append(f"| {row['share']:g} | {isf['charge'] * 1e15:.3f} | {np.max(np.abs(isf['shifts'][full])) * 1e12:.3f} | "
                     f"{np.sqrt(np.mean(isf['shifts'][full] ** 2)) * 1e12:.3f} | {row['gain']:.4f} | "
                     f"{np.sqrt(np.mean(row['departures'][full] ** 2)):.4f} | "
                     f"{np.max(np.abs(row['departures'][full])):.4f} | {isf['linearity']:.4f} | {isf['rms']:.1f} | "
                     f"{isf['coefficients'][0]:.1f} | {isf['residual']:.4f} | {row['vco'] * 1e12:.3f} | "
                     f"{row['total'] * 1e12:.3f} |")
    lines += ["", f"Model bench run: kick charge {ci['kick_charge_c'] * 1e15:.3f} fC, ISF rms "
                  f"{ci['isf_rms_s_per_c']:.1f} s/C, half kick difference {ci['half_kick_difference']:.4f}, jitter by "
                  "source (ps) " + ", ".join(f"{name} {value * 1e12:.2f}" for name, value in parts.items()) + ".",
              f"Largest difference of the {SHARES[0]:g} kicks from the model run's, over its ISF rms: "
              f"{np.max(np.abs(reference['sensitivity'] - np.asarray(ci['kick_sensitivity_s_per_c']))) / ci['isf_rms_s_per_c']:.2e}.",
              f"Rebuilt cell-device noise over the noise with the {SHARES[0]:g} ISF weights: {rows[0]['check']:.4f}."]
    if len(rows) == 3:
        first, second = (row["departures"][:kicks - 1] for row in rows[1:])
        lines.append(f"Departures at {rows[1]['share']:g} and {rows[2]['share']:g}, kick by kick: correlation "
                     f"{np.corrcoef(first, second)[0, 1]:.3f}, rms of their difference "
                     f"{np.sqrt(np.mean((second - first) ** 2)):.4f} (a nonlinearity grows with the charge, the "
                     f"{SHARES[0]:g} kicks' own error is common to both).")
    lines += ["",
              f"| kick | node | phase | sensitivity at {SHARES[0]:g} (s/C) | "
              + " | ".join(f"departure at {row['share']:g}" for row in rows[1:]) + " |",
              "|" + "---|" * (4 + len(rows) - 1)]
    for k in range(kicks):
        label = f"{k}" + (" (half)" if k == kicks - 1 else "")
        lines.append(f"| {label} | {reference['nodes'][k]} | {reference['phases'][k]:.4f} | "
                     f"{reference['sensitivity'][k]:.1f} | "
                     + " | ".join(f"{row['departures'][k]:+.4f}" for row in rows[1:]) + " |")
    lines += ["", f"ngspice: {len(SHARES) + 2} runs, {cpu_seconds:.0f} s cpu, {time.time() - began:.0f} s wall."]
    with open(os.path.join(folder, "isf_check.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
