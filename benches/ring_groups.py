"""Spacing of the ring's own phases under mismatch on one device group at a time, outside CI.

The deck is the phases bench's at its start band, run on the kit header and cell netlist of a phases
bench run at tt. The kit draws each device's threshold offset with a spread of 1/sqrt(w l mult), and
mult enters nothing else, so a device is taken out of a sample by mult=1e12; every device outside the
group under test is. Usage: ring_groups.py RUN_FOLDER OUT_FOLDER [SEEDS]"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import phases  # noqa: E402

from nutclk.netlist import KIT_DEVICE, QUIET, quiet_device  # noqa: E402,F401
RING_NODES = {f"{side}{stage}" for side in "pn" for stage in range(4)}
GROUPS = ("all", "pair", "tail", "load", "band")


def group_of(line):
    """Group of an extracted vco device line: the pair (gates on ring nodes), the tail (nmos into a
    stage's tail), the load units (integral, proportional and diode pmos) and the band segments (pmos
    on g0 to g3); anything else (band switches, bias stack) is no group."""
    words = line.split()
    drain, gate, source = words[1:4]
    model = next(word for word in words if word.startswith("sky130_fd_pr__"))
    if "nfet_01v8_lvt" in model and gate in RING_NODES:
        return "pair"
    if "nfet" in model and ("_tail" in drain or "_tail" in source):
        return "tail"
    if "pfet" in model and (gate in ("vint", "vprop") or gate in (drain, source)):
        return "load"
    if "pfet" in model and re.fullmatch(r"g[0-3]", gate):
        return "band"
    return None


def netlist(text, group):
    """The cell netlist with every kit device outside the group quiet."""
    lines, cell = [], None
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            cell = lowered.split()[1]
        elif lowered.startswith(".ends"):
            cell = None
        if KIT_DEVICE.match(line) and cell is not None:
            keep = group == "all" and cell == "vco" or cell == "vco" and group_of(line) == group
            if not keep:
                line = quiet_device(line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(text, seed):
    text = re.sub(r"\.param MC_MM_SWITCH=\d", ".param MC_MM_SWITCH=1", text)
    text = re.sub(r"\.option seed=\d+", "", text)
    return f".option seed={seed}\n" + text


def run(run_folder, out, group, seed, cells, kit, vdd):
    folder = os.path.join(out, f"{group}_{seed}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(netlist(cells, group))
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header(kit, seed))
    points = os.path.join(folder, phases.POINTS)
    if os.path.exists(points):
        os.remove(points)
    deck = phases.deck(os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice"), vdd,
                       phases.START_BAND["tt"])
    with open(os.path.join(folder, "ring.sp"), "w") as handle:
        handle.write(deck)
    subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, check=True, capture_output=True)
    found = phases.analyse(folder, vdd)
    return found["ring_errors"], found["single_errors"]


def main():
    run_folder, out = sys.argv[1], sys.argv[2]
    seeds = range(1, int(sys.argv[3]) + 1) if len(sys.argv) > 3 else range(1, 7)
    cells = open(os.path.join(run_folder, "cells.spice")).read()
    kit = open(os.path.join(run_folder, "header.spice")).read()
    vdd = 1.8
    jobs = [(group, seed) for group in GROUPS for seed in seeds]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(run_folder, out, job[0], job[1], cells, kit, vdd), jobs))
    print("| group | differential spacing sigma (ps) | largest (ps) | single-ended sigma (ps) | largest (ps) |")
    print("|---|---|---|---|---|")
    for group in GROUPS:
        picked = [result for job, result in zip(jobs, results) if job[0] == group]
        differential = np.concatenate([errors for errors, _ in picked]) * 1e12
        single = np.concatenate([errors for _, errors in picked]) * 1e12
        print(f"| {group} | {np.sqrt(np.mean(differential ** 2)):.2f} | {np.max(np.abs(differential)):.2f} | "
              f"{np.sqrt(np.mean(single ** 2)):.2f} | {np.max(np.abs(single)):.2f} |")


if __name__ == "__main__":
    main()
