import argparse
import csv
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import kit  # noqa: E402

CORNERS = ("ss_cold", "ff_hot", "ff_hot_1v89")
BENCHES = ("model", "loop")
# figures of the page "Corner crossings", in its order
FIGURES = [
    ("model", "lock_us", "lock from reset", "µs"),
    ("model", "lock_offset_us", "lock with the reference 0.5% off", "µs"),
    ("model", "bw_min_mhz", "smallest bandwidth", "MHz"),
    ("model", "bw_max_mhz", "largest bandwidth", "MHz"),
    ("model", "peaking_db", "peaking", "dB"),
    ("model", "jitter_ps", "jitter estimate", "ps"),
    ("loop", "lock_err_ps", "lock error", "ps"),
    ("loop", "offset_ps", "static offset", "ps"),
    ("loop", "residue_ps", "residue about the offset", "ps"),
    ("loop", "model_err_pct", "model against transistors", "%"),
    ("loop", "spur_dbc", "reference spur", "dBc"),
    ("loop", "power_mw", "power", "mW"),
]


def configuration(folder):
    """A configuration that adds the two crossing corners to the sign-off one, outside signoff/."""
    lines = ['include = "signoff/nutclk.toml"', 'name = "crossings"']
    for corner in CORNERS:
        process, res, cap, vdd, temp = kit.CORNERS[corner]
        lines += ["", "[[corner]]", f'name = "{corner}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{res}"', f'cap = "{cap}"']
    path = os.path.join(folder, "crossings.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return os.path.relpath(path, ROOT)


def printed(log):
    """name = value lines of a bench's command.log."""
    figures = {}
    if not os.path.exists(log):
        return figures
    with open(log) as handle:
        for line in handle:
            name, sep, value = line.partition(" = ")
            if sep and not line.startswith("#"):
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
    return figures


def run(folder, config, corner, bench):
    out = os.path.join(folder, f"{bench}_{corner}")
    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out", out], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(out + ".log", "w") as handle:
        handle.write(result.stdout)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = os.path.join(out, "spec", bench, corner, "command.log")
    return {"status": result.returncode, "wall": time.time() - start, "cpu": cpu,
            "figures": printed(log), "log": os.path.relpath(log, ROOT)}


def report(results, commit):
    lines = ["# Loop at the crossings", "",
             f"Model and loop benches (extracted ring, schematic blocks) at the crossings, commit {commit}, "
             f"run {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}, outside CI.", "",
             "| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for bench, name, label, unit in FIGURES:
        cells = []
        for corner in CORNERS:
            if (bench, corner) not in results:
                cells.append("not run")
                continue
            value = results[bench, corner]["figures"].get(name)
            cells.append("no figure" if value is None else f"{value:g}")
        lines.append(f"| {label} ({bench}.{name}) | {unit} | " + " | ".join(cells) + " |")
    lines += ["", "| run | exit | wall (min) | cpu (min) | log |", "|---|---|---|---|---|"]
    for (bench, corner), result in results.items():
        lines.append(f"| {bench} {corner} | {result['status']} | {result['wall'] / 60:.1f} | "
                     f"{result['cpu'] / 60:.1f} | {result['log']} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="model and loop benches at the crossing corners")
    parser.add_argument("folder", nargs="?", default=os.path.join(ROOT, "build", "crossings", "loop"))
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--bench", choices=BENCHES, action="append")
    arguments = parser.parse_args()
    folder = os.path.abspath(arguments.folder)
    os.makedirs(folder, exist_ok=True)
    config = configuration(folder)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                            text=True).stdout.strip() or "unknown"
    results = {}
    for bench in arguments.bench or BENCHES:
        for corner in arguments.corner or CORNERS:
            results[bench, corner] = run(folder, config, corner, bench)
            print(f"{bench} {corner}: exit {results[bench, corner]['status']}", flush=True)
    text = report(results, commit)
    with open(folder + ".md", "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 1 if any(result["status"] for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
