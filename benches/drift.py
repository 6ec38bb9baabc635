import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
from nutclk import kit  # noqa: E402

CASES = [
    ("supply_up", (1.71, 27), (1.89, 27)),
    ("supply_down", (1.89, 27), (1.71, 27)),
    ("temperature_up", (1.8, -40), (1.8, 125)),
    ("temperature_down", (1.8, 125), (1.8, -40)),
]
BLOCKS = ("vco", "cml2cmos", "bias")


def header(folder, vdd, temp):
    text = kit.header("tt").replace(".param vdd=1.8", f".param vdd={vdd}").replace(".temp 27", f".temp {temp}")
    path = os.path.join(folder, f"kit_{vdd}_{temp}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main(folder):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(f".include {kit.CELLS}\n")
        for block in BLOCKS:
            handle.write(open(os.path.join(ROOT, "circuits", block + ".spice")).read())
    print("| case | calibrated at | band | vint (V) | moved to | window gives (MHz) | margin (MHz) | 800 MHz held |")
    print("|---|---|---|---|---|---|---|---|")
    for name, (vdd, temp), (later_vdd, later_temp) in CASES:
        run = os.path.join(folder, name)
        band, vint, _, _, _ = loop.preset(header(folder, vdd, temp), netlist, os.path.join(run, "calibrate"), vdd)
        low, middle, high = loop.window(later_vdd)
        later = header(folder, later_vdd, later_temp)
        fast = loop.ring_frequency(later, netlist, os.path.join(run, "low"), later_vdd, band, low, middle)
        slow = loop.ring_frequency(later, netlist, os.path.join(run, "high"), later_vdd, band, high, middle)
        margin = min(fast - loop.F_TARGET, loop.F_TARGET - slow)
        held = "yes" if margin >= 0 else "no"
        print(f"| {name} | {vdd} V, {temp} °C | {band} | {vint:.3f} | {later_vdd} V, {later_temp} °C "
              f"| {slow / 1e6:.0f} to {fast / 1e6:.0f} | {margin / 1e6:.0f} | {held} |", flush=True)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "drift"))
