"""Delay spread of the converter bank's block bench under mismatch on one device group at a time,
outside CI.

The kit draws each device's threshold offset (and each MIM's area error) with a spread of
1/sqrt(w l mult), and mult enters nothing else, so a device is taken out of a sample by mult=1e12;
every kit device outside the group under test is, the standard cells' too. Each group runs the block
bench (benches/blocks/cml2cmos.sp, its seeds) at one corner.
Usage (SPICE_USERINIT_DIR as for make tb-cml2cmos): cml2cmos_groups.py OUT_FOLDER [CORNER] [GROUP ...]"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import kit  # noqa: E402

from nutclk.netlist import KIT_DEVICE, QUIET, quiet_device  # noqa: E402,F401
# group of each converter device by cell and instance name
GROUP_OF = {
    ("cml2cmos_input", "xc"): "cap",
    ("cml2cmos_input", "xr"): "res",
    ("cml2cmos_input", "xn1"): "n1",
    ("cml2cmos_input", "xp1"): "p1",
    ("cml2cmos_input", "xf"): "foot",
    ("cml2cmos_input", "xcf"): "foot",
    ("cml2cmos_output", "xn2"): "inv2",
    ("cml2cmos_output", "xp2"): "inv2",
    ("cml2cmos_output", "xn3"): "later",
    ("cml2cmos_output", "xp3"): "later",
    ("cml2cmos_output", "xn4"): "later",
    ("cml2cmos_output", "xp4"): "later",
}
GROUPS = ("all", "cap", "res", "n1", "p1", "foot", "inv2", "later", "other")
FIGURE = re.compile(r"^delay_sigma_ps = (\S+)", re.MULTILINE)


def quiet(text, group):
    """Netlist text with every kit device outside the group quiet."""
    lines, cell = [], None
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            cell = lowered.split()[1]
        elif lowered.startswith(".ends"):
            cell = None
        match = KIT_DEVICE.match(line)
        if match and cell is not None:
            member = GROUP_OF.get((cell, match.group(1).lower()), "other")
            if group != "all" and member != group:
                line = quiet_device(line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(out, corner, group):
    folder = os.path.join(out, corner, group)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "kit.spice"), "w") as handle:
        handle.write(kit.header(corner))
    circuits = os.path.join(ROOT, "circuits")
    text = open(kit.CELLS).read() + "".join(
        open(os.path.join(circuits, name)).read() for name in sorted(os.listdir(circuits)) if name.endswith(".spice"))
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(quiet(text, group))
    done = subprocess.run(["ngspice", "-b", os.path.join(ROOT, "benches", "blocks", "cml2cmos.sp")], cwd=folder,
                          capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    found = FIGURE.search(done.stdout)
    if done.returncode != 0 or found is None:
        raise RuntimeError(f"{group}: the block bench failed, see {folder}/run.log")
    return float(found.group(1))


def main():
    out = sys.argv[1]
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    groups = sys.argv[3:] or GROUPS
    with ThreadPoolExecutor(max_workers=2) as pool:
        sigmas = list(pool.map(lambda group: run(out, corner, group), groups))
    print(f"| group ({corner}) | delay sigma a converter (ps) |")
    print("|---|---|")
    for group, sigma in zip(groups, sigmas):
        print(f"| {group} | {sigma:.2f} |")


if __name__ == "__main__":
    main()
