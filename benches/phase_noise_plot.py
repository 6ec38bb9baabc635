import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk.bench import run_view  # noqa: E402

LABELS = {"vco": "ring", "vprop": "Rp and vref follower", "i_prop": "proportional pump",
          "i_int": "integral pump", "ref": "reference, PFD and divider", "total": "total"}


def read_table(path):
    """Columns of the phase-noise CSV: offset_hz, one column a source in dBc/Hz, and total."""
    if not os.path.exists(path):
        raise ValueError(f"no phase-noise table {path}")
    try:
        table = np.genfromtxt(path, delimiter=",", names=True, invalid_raise=True)
    except ValueError as failure:
        raise ValueError(f"{path}: {failure}")
    names = table.dtype.names or ()
    if "offset_hz" not in names or "total" not in names or len(names) < 3 or table.size < 2:
        raise ValueError(f"{path}: needs offset_hz, at least one source and total, over two rows or more")
    columns = {name: np.atleast_1d(table[name]).astype(float) for name in names}
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise ValueError(f"{path}: values that are not numbers")
    if np.any(np.diff(columns["offset_hz"]) <= 0) or columns["offset_hz"][0] <= 0:
        raise ValueError(f"{path}: offsets not positive and rising")
    return columns


def title_of(path):
    """Title naming the view and corner of the model bench run whose table path is."""
    view, corner = run_view(path)
    return f"output phase noise by source, estimate, model with {view}, {corner}"


def draw(path, target):
    columns = read_table(path)
    title = title_of(path)
    offset = columns.pop("offset_hz")
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for name, values in columns.items():
        style = dict(color="black", lw=1.6) if name == "total" else dict(lw=1)
        axes.semilogx(offset, values, label=LABELS.get(name, name), **style)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return title


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: phase_noise_plot.py RUN_FOLDER/phase_noise.csv")
    os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
    draw(sys.argv[1], os.path.join(ROOT, "doc", "phase_noise.png"))
