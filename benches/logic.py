import json
import os
import resource
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE_FOLDER = os.path.join(ROOT, "tests", "logic")
sys.path[:0] = [ROOT, CASE_FOLDER]

from nutclk import cosim  # noqa: E402


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def judge(entry, listed):
    """(state, counts as a failure) of one case's result. A listed miss is (reason, expected), and it is
    excused only when it fails with `expected` in its detail; failing otherwise is a failure."""
    if entry is None:
        return "FAIL", True
    if listed is None:
        return ("pass", False) if entry["passed"] else ("FAIL", True)
    reason, expected = listed
    if entry["passed"]:
        return f"PASS, listed as a miss: take it off the list ({reason})", False
    if expected in entry["detail"]:
        return f"listed miss ({reason})", False
    return f"FAIL, listed as a miss on '{expected}' but failed otherwise", True


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("logic bench: SIGNOFF_DIR not set")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    import logic_cases

    started = time.time()

    # reset test, for row logic_reset
    unknowns, samples = cosim.reset_unknowns(os.path.join(folder, "reset"))
    for entry in samples:
        print(f"reset: {entry['when']}, reg_addr {entry['reg_addr']}: {entry['bits']}", file=sys.stderr)

    # self-checking cases around the plant
    names = [name for name, _ in logic_cases.CASES]
    result_file = os.path.join(folder, "cases.json")
    if os.path.exists(result_file):
        os.remove(result_file)
    runner = cosim.build(folder)
    cosim.simulate(runner, folder, "logic_cases", "logic_cases",
                   {"NUTCLK_RESULT": result_file, "NUTCLK_CASES": os.environ.get("NUTCLK_CASES", "")})
    if not os.path.exists(result_file):
        raise RuntimeError("the logic cases wrote no results")
    with open(result_file) as handle:
        results = {entry["case"]: entry for entry in json.load(handle)}
    selected = [name for name in os.environ.get("NUTCLK_CASES", "").split(",") if name] or names
    failed, missed = [], []
    lines = []
    for name in selected:
        state, failure = judge(results.get(name), logic_cases.LISTED_MISSES.get(name))
        if failure:
            failed.append(name)
        if state.startswith("listed miss"):
            missed.append(name)
        detail = "no result" if results.get(name) is None else results[name]["detail"]
        lines.append(f"{name:34s} {state}  {detail}")
    with open(os.path.join(folder, "cases.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines), file=sys.stderr)
    print(f"logic bench: {len(selected)} cases, {len(missed)} of them listed misses outside the failures, "
          f"{time.time() - started:.1f} s wall, {cpu_seconds():.1f} s cpu", file=sys.stderr)
    print(f"reset_unknowns = {unknowns}")
    print(f"cases = {len(selected)}")
    print(f"failures = {len(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ImportError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
