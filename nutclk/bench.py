import os

SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")


def environment(bench):
    """Kit header, cell netlist, run folder, supply and corner that signoff hands a command bench."""
    missing = [name for name in SIGNOFF_NAMES if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench} bench: {', '.join(missing)} not set")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def window(vdd):
    """Ladder taps vlo, vmid and vhi of the loop filter, in volts."""
    return vdd / 6, 0.264 * vdd, 0.361 * vdd


def _run_folder(path):
    """The signoff run folder that holds path: the nearest of path and its parents with a cells.spice."""
    folder = os.path.abspath(path if os.path.isdir(path) else os.path.dirname(path))
    for _ in range(4):
        if os.path.exists(os.path.join(folder, "cells.spice")):
            return folder
        folder = os.path.dirname(folder)
    raise ValueError(f"{path}: no signoff run folder (cells.spice) holds it")


def run_view(path):
    """View and corner of the signoff run that made path, from the cell netlist and kit header that
    signoff wrote for it: each cell's title line in cells.spice ends in ", extracted by Magic" where
    the run simulated its layout, and header.spice starts with the corner's name."""
    folder = _run_folder(path)
    extracted, schematic = set(), set()
    with open(os.path.join(folder, "cells.spice")) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise ValueError(f"{folder}/cells.spice: not a cell netlist written by signoff")
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    for line in lines[1:]:
        if not line.startswith("* "):
            continue
        name, _, rest = line[2:].partition(",")
        if name.lower() not in defined or name.startswith("sky130_fd_sc_"):
            continue
        if rest.strip().startswith("extracted"):
            extracted.add(name)
        elif not rest:
            schematic.add(name)
    if "vco" in extracted:
        view = "extracted ring and schematic blocks" if schematic else "extracted ring"
    elif "vco" in schematic:
        view = "schematic"
    else:
        raise ValueError(f"{folder}/cells.spice: no vco cell, so the run's view is unknown")
    header = os.path.join(folder, "header.spice")
    if not os.path.exists(header):
        raise ValueError(f"{folder}: no header.spice, so the run's corner is unknown")
    with open(header) as handle:
        first = handle.readline().split()
    if len(first) != 2 or first[0] != "*":
        raise ValueError(f"{header}: its first line does not name a corner")
    return view, first[1]
