import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import measure, ngspice  # noqa: E402
from nutclk.bench import run_view  # noqa: E402


def tuning(folder, target):
    view, corner = run_view(folder)
    title = f"tuning curves, 16 bands, {view}, {corner}"
    table = np.genfromtxt(os.path.join(folder, "tuning.csv"), delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in np.unique(table["band"]):
        rows = table[table["band"] == band]
        axes.plot(rows["vint"], rows["f_mhz"], color=plt.cm.viridis(band / 15), lw=1)
    axes.axhspan(600, 800, color="0.9", zorder=0)
    axes.set_xlabel("vint (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return title


def lock(folder, target, vdd=1.8):
    view, corner = run_view(folder)
    title = f"whole loop on transistors, 1 ns phase step, {view}, {corner}"
    names = ["ref_clk", "div_out", "supply", "vint", "vprop", "clk0"]
    data = ngspice.read_columns(os.path.join(folder, "loop.txt"), names)
    t = data["scale"]
    reference = measure.edge_times(t, data["ref_clk"], vdd / 2)
    divided = measure.edge_times(t, data["div_out"], vdd / 2)
    times, errors = measure.phase_errors(reference, divided)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(times * 1e6, errors * 1e12, ".-", ms=2, lw=0.8, label="transistors")
    expected = os.path.join(folder, "model_step.txt")
    if os.path.exists(expected):
        model = np.loadtxt(expected, ndmin=2)
        top.plot(model[:, 0] * 1e6, model[:, 1] * 1e12, lw=0.8, label="sampled model")
        top.legend(fontsize=7)
    top.axhspan(-50, 50, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title(title, fontsize=8)
    bottom.plot(t * 1e6, data["vint"], lw=0.8, label="vint")
    bottom.plot(t * 1e6, data["vprop"], lw=0.5, label="vprop")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("control (V)")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return title


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
    if os.path.exists(os.path.join(folder, "tuning.csv")):
        tuning(folder, os.path.join(ROOT, "doc", "tuning.png"))
    if os.path.exists(os.path.join(folder, "loop.txt")):
        lock(folder, os.path.join(ROOT, "doc", "lock.png"))
