import csv
import json
import math
import os
import re
import sys

import numpy as np

PHASES = 8
HEADER = ["pair", "spacing_ps", "scaled_err_ps", "ring_err_ps", "ring_single_err_ps", "delay_ps", "duty_pct"]
BIN_PS = 5.0


def read_sample(folder):
    """One run folder: spacings.csv and summary.json as the phases bench writes them; a run without
    mismatch has an empty seed and sample None."""
    path = os.path.join(folder, "spacings.csv")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        raise ValueError(f"{path}: header {rows[:1]}, expected {HEADER}")
    if len(rows) != PHASES + 1:
        raise ValueError(f"{path}: {len(rows) - 1} pairs, {PHASES} expected")
    values = []
    for k, row in enumerate(rows[1:]):
        pair = f"clk{k}-clk{(k + 1) % PHASES}"
        if len(row) != len(HEADER) or row[0] != pair:
            raise ValueError(f"{path}: row {k + 1} is {row}, expected pair {pair} and {len(HEADER)} fields")
        try:
            numbers = [float(word) for word in row[1:]]
        except ValueError:
            raise ValueError(f"{path}: row {k + 1} holds a field that is not a number: {row}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"{path}: row {k + 1} holds a value that is not finite: {row}")
        values.append(numbers)
    values = np.array(values)
    path = os.path.join(folder, "summary.json")
    with open(path) as handle:
        try:
            summary = json.load(handle)
        except json.JSONDecodeError as failure:
            raise ValueError(f"{path}: {failure}") from None
    try:
        sample = int(summary["seed"]) if summary["seed"] != "" else None
        corner = str(summary["corner"])
        f_hz, power = float(summary["f_hz"]), float(summary["bank_power_w"])
        band = int(summary["band"])
    except (KeyError, TypeError, ValueError) as failure:
        raise ValueError(f"{path}: no usable seed, corner, band, f_hz or bank_power_w ({failure})") from None
    if not (math.isfinite(f_hz) and math.isfinite(power)):
        raise ValueError(f"{path}: f_hz or bank_power_w not finite")
    return {"sample": sample, "corner": corner, "band": band, "f_hz": f_hz, "power_w": power,
            "errors": values[:, 1], "ring": values[:, 2], "single": values[:, 3], "delays": values[:, 4],
            "duties": values[:, 5]}


def read_corner(folder):
    """Every folder directly under folder is one run folder: the samples, and at most one run without
    mismatch."""
    names = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    every = [read_sample(os.path.join(folder, name)) for name in names]
    nominal = [sample for sample in every if sample["sample"] is None]
    found = [sample for sample in every if sample["sample"] is not None]
    if not found:
        raise ValueError(f"{folder}: no sample folders")
    if len(nominal) > 1:
        raise ValueError(f"{folder}: {len(nominal)} runs without mismatch")
    corners = {sample["corner"] for sample in every}
    if len(corners) != 1:
        raise ValueError(f"{folder}: samples of corners {sorted(corners)}")
    found.sort(key=lambda sample: sample["sample"])
    samples = [sample["sample"] for sample in found]
    if len(set(samples)) != len(samples):
        raise ValueError(f"{folder}: a sample number appears twice: {samples}")
    run = {"corner": corners.pop(), "samples": np.array(samples), "bands": sorted({s["band"] for s in found}),
           "nominal": nominal[0] if nominal else None}
    for key in ("errors", "ring", "single", "delays", "duties", "f_hz", "power_w"):
        run[key] = np.array([sample[key] for sample in found])
    return run


def figures(run):
    """The datasheet's figures of one corner; sigma is the sample standard deviation."""
    size = abs(run["errors"])
    at = np.unravel_index(np.argmax(size), size.shape)
    worst = size.max(axis=1)
    sigma = run["errors"].std(axis=0, ddof=1) if len(run["samples"]) > 1 else np.full(PHASES, np.nan)
    skew = run["errors"].mean(axis=0)
    return {"worst": size[at], "sample": int(run["samples"][at[0]]), "pair": int(at[1]),
            "worst_min": worst.min(), "worst_median": float(np.median(worst)),
            "ring": float(abs(run["ring"]).max()), "single": float(abs(run["single"]).max()), "skew": skew, "skew_max": float(abs(skew).max()),
            "sigma_max": float(np.max(sigma)), "delay_mean": run["delays"].mean(axis=0),
            "delay_sigma": run["delays"].std(axis=0, ddof=1), "duty_mean": run["duties"].mean(axis=0),
            "duty_sigma": run["duties"].std(axis=0, ddof=1)}


def histogram(runs):
    """Counts of every spacing error of each corner in bins of BIN_PS, lower edge included."""
    every = np.concatenate([run["errors"].ravel() for run in runs])
    low = math.floor(every.min() / BIN_PS) * BIN_PS
    high = (math.floor(every.max() / BIN_PS) + 1) * BIN_PS
    edges = np.arange(low, high + BIN_PS / 2, BIN_PS)
    counts = []
    for run in runs:
        index = np.floor((run["errors"].ravel() - low) / BIN_PS).astype(int)
        counts.append(np.bincount(index, minlength=len(edges) - 1))
    return edges, counts


def table(title, head, rows):
    """A list-table; a hyphen before a digit prints as a minus sign."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [head] + rows:
        row = [re.sub(r"(?<![\w.])-(?=\d)", "\u2212", cell) for cell in row]
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def pair(k):
    return f"clk{k} to clk{(k + 1) % PHASES}"


def nominal_rows(runs):
    """The run without mismatch of each corner; the bank power also against tt's where both ran."""
    runs_by = {run["corner"]: run["nominal"] for run in runs}
    typical = runs_by.get("tt")

    def cells(text):
        return [text(run["nominal"]) if run["nominal"] else "not run" for run in runs]

    rows = [["largest spacing error (ps)"] + cells(lambda n: f"{abs(n['errors']).max():.2f}"),
            ["largest spacing error at the ring nodes, differential, single-ended (ps)"]
            + cells(lambda n: f"{abs(n['ring']).max():.2f}, {abs(n['single']).max():.2f}"),
            ["band; run frequency before scaling (MHz)"] + cells(lambda n: f"{n['band']}; {n['f_hz'] / 1e6:.2f}"),
            ["bank power (mW)"] + cells(lambda n: f"{n['power_w'] * 1e3:.2f}"),
            ["duty cycle, least to largest output (%)"]
            + cells(lambda n: f"{n['duties'].min():.2f} to {n['duties'].max():.2f}")]
    if typical:
        rows.append(["bank power against tt's"] + cells(lambda n: f"{n['power_w'] / typical['power_w']:.3f}"))
    return rows


def tables(runs):
    found = [figures(run) for run in runs]
    head = ["figure"] + [run["corner"] for run in runs]
    count = [len(run["samples"]) for run in runs]
    rows = [
        ["samples"] + [str(n) for n in count],
        ["band; run frequency before scaling (MHz)"]
        + [f"{', '.join(map(str, run['bands']))}; {run['f_hz'].min() / 1e6:.2f} to {run['f_hz'].max() / 1e6:.2f}"
           for run in runs],
        ["largest spacing error (ps), row phase_spacing"] + [f"{f['worst']:.2f}" for f in found],
        ["its sample and pair"] + [f"sample {f['sample']}, {pair(f['pair'])}" for f in found],
        ["largest spacing error of a sample, least and median over the samples (ps)"]
        + [f"{f['worst_min']:.2f}, {f['worst_median']:.2f}" for f in found],
        ["largest spacing error at the ring nodes, differential crossings (ps)"] + [f"{f['ring']:.2f}" for f in found],
        ["largest spacing error at the ring nodes, single-ended crossings (ps)"]
        + [f"{f['single']:.2f}" for f in found],
        ["largest systematic skew, mean of a pair's error over the samples (ps)"]
        + [f"{f['skew_max']:.2f}" for f in found],
        ["largest σ of a pair's error over the samples (ps)"] + [f"{f['sigma_max']:.2f}" for f in found],
        ["bank power, mean (least to largest) (mW)"]
        + [f"{run['power_w'].mean() * 1e3:.2f} ({run['power_w'].min() * 1e3:.2f} to {run['power_w'].max() * 1e3:.2f})"
           for run in runs],
    ]
    out = [table("Spacing of the output phases", head, rows)]
    if any(run["nominal"] for run in runs):
        out.append(table("Run without mismatch", head, nominal_rows(runs)))
    head = ["output"] + [f"{run['corner']}, mean, σ" for run in runs]
    for key, title, digits in (("delay", "Delay from the ring node's crossing to the rising output (ps)", 1),
                               ("duty", "Duty cycle of the output (%)", 2)):
        rows = [[f"clk{k}"] + [f"{f[key + '_mean'][k]:.{digits}f}, {f[key + '_sigma'][k]:.{digits}f}" for f in found]
                for k in range(PHASES)]
        out.append(table(title, head, rows))
    rows = [[pair(k)] + [f"{f['skew'][k]:.2f}" for f in found] for k in range(PHASES)]
    rows.append(["largest magnitude"] + [f"{f['skew_max']:.2f}" for f in found])
    rows.append(["standard error of a mean, σ/√n, largest of the pairs"]
                + [f"{f['sigma_max'] / math.sqrt(n):.2f}" for f, n in zip(found, count)])
    out.append(table("Systematic skew: each spacing error's mean over the samples (ps)",
                     ["pair"] + [run["corner"] for run in runs], rows))
    edges, counts = histogram(runs)
    rows = [[f"{a:.0f} to {b:.0f}"] + [str(c[i]) for c in counts]
            for i, (a, b) in enumerate(zip(edges[:-1], edges[1:]))]
    rows.append(["all"] + [str(int(c.sum())) for c in counts])
    out.append(table(f"Spacing errors of all pairs and samples, bins of {BIN_PS:.0f} ps (lower edge included)",
                     ["error (ps)"] + [run["corner"] for run in runs], rows))
    return "\n\n".join(out) + "\n"


def main(argv):
    if not argv:
        print("usage: phases_table.py CORNER_FOLDER ... (each holding the sample folders of one corner)",
              file=sys.stderr)
        return 2
    try:
        runs = [read_corner(folder) for folder in argv]
    except (OSError, ValueError) as failure:
        print(f"phases_table: {failure}", file=sys.stderr)
        return 1
    sys.stdout.write(tables(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
