import os
import re
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    pass


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|singular matrix|"
                        r"timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)


def outputs(deck_text):
    """Files that the deck's wrdata lines write."""
    return re.findall(r"^\s*wrdata\s+(\S+)", deck_text, re.I | re.M)


def run(deck_text, folder, name="run"):
    """Write the deck into folder, run ngspice in batch mode and return its log. The files of its
    wrdata lines are removed first and must exist afterwards, so no earlier run's output is read."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    written = [os.path.join(folder, output) for output in outputs(deck_text)]
    for path in written:
        if os.path.exists(path):
            os.remove(path)
    with open(deck, "w") as handle:
        handle.write(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=env)
    text = open(log, errors="replace").read()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    found = ERROR_LINE.search(text)
    if found:
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}', see {log}")
    missing = [path for path in written if not os.path.exists(path)]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)}, see {log}")
    return text


def read_columns(path, names):
    """Read a wrdata file. ngspice writes each vector with its own scale column, so
    an n-vector file holds 2n columns; the scale is taken from the first."""
    if not os.path.exists(path):
        raise SimulationError(f"no output file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0 or data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def measures(text):
    """Values of .meas lines from a log; a failed measure is absent, never a stale value."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*failed", line, re.I)
        if match:
            found.pop(match.group(1).lower(), None)
    return found
