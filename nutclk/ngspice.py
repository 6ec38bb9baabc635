import ast
import contextlib
import operator
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

# decks of one bench at once: independent decks run side by side, each in its own folder with one
# ngspice thread; two halve a bench's long chains and still keep a 2-core machine's load near its cores
RUNS_AT_ONCE = 2


class SimulationError(RuntimeError):
    pass


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|singular matrix|"
                        r"timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)


# controls that a deck may preset with .ic: the loop filter's integral and proportional nodes (a second
# filter's with a b), at any level of the hierarchy
CONTROL = re.compile(r"^(?:[\w]+\.)*(vint|vprop)b?$", re.I)
PRESET_TOLERANCE = 1e-3
PRESET_PREFIX = "preset_check"
# what ngspice logs where the operating point fails and a transient start replaces it
STEPPING_FAILED = re.compile(r"^\s*warning:\s*(.*stepping) failed", re.I | re.M)
TRANSIENT_OP = re.compile(r"^\s*note:\s*transient op started", re.I | re.M)


def parameters(deck_text, folder=None):
    """.param lines of the deck and of the files that it includes directly (relative to folder), as
    {name: text}; a name given two different texts is left out, since its value is not one."""
    texts = [deck_text]
    for path in re.findall(r"^\s*\.inc(?:lude)?\s+\"?([^\s\"]+)", deck_text, re.I | re.M):
        path = path if os.path.isabs(path) or folder is None else os.path.join(folder, path)
        if os.path.isfile(path) and os.path.getsize(path) < 1e6:
            with open(path, errors="replace") as handle:
                texts.append(handle.read())
    found, clashing = {}, set()
    for text in texts:
        for line in re.findall(r"^\s*\.param\s+(.*)$", text, re.I | re.M):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line):
                name = name.lower()
                if name in found and found[name] != value:
                    clashing.add(name)
                found[name] = value
    return {name: value for name, value in found.items() if name not in clashing}


def evaluate(text, known, depth=0):
    """Value of a number or a braced expression of numbers, + - * / and the known .param names."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1].strip()
    try:
        return float(text)
    except ValueError:
        pass
    if depth > 5:
        raise ValueError(f"{text}: parameters nested too deep")
    operators = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.Name) and node.id.lower() in known:
            return evaluate(known[node.id.lower()], known, depth + 1)
        raise ValueError(f"{text}: not numbers, + - * / and known parameters")

    try:
        return value(ast.parse(text, mode="eval").body)
    except SyntaxError:
        raise ValueError(f"{text}: not an expression")


def presets(deck_text, folder=None):
    """Control nodes that the deck's .ic lines preset, as {node: volts} in the order written; a braced
    value is evaluated from the .param lines of the deck and the files it includes (relative to folder)."""
    found = {}
    known = None
    for line in re.findall(r"^\s*\.ic\s+(.*)$", deck_text, re.I | re.M):
        for node, value in re.findall(r"v\(\s*([^)\s]+)\s*\)\s*=\s*(\{[^}]*\}|\S+)", line, re.I):
            if CONTROL.match(node):
                if known is None:
                    known = parameters(deck_text, folder)
                try:
                    found[node.lower()] = evaluate(value, known)
                except ValueError as failure:
                    raise SimulationError(f".ic v({node})={value}: not a number to check the first time point "
                                          f"against ({failure})")
    return found


def with_preset_check(deck_text, found):
    """The deck with lines after its transient command that log each preset control at the first time
    point, as preset_checkK = value; unchanged where nothing is preset or no transient runs."""
    lines = deck_text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if found and re.match(r"^\s*tran\s", line, re.I):
            added = []
            for k, node in enumerate(found):
                added += [f"let {PRESET_PREFIX}{k} = v({node})[0]\n", f'echo "{PRESET_PREFIX}{k} = $&{PRESET_PREFIX}{k}"\n']
            lines[index + 1:index + 1] = added
            # a deck that saves chosen vectors saves the controls too
            saves = [k for k, text in enumerate(lines) if re.match(r"^\s*\.save\s", text, re.I)]
            if saves:
                lines.insert(saves[0] + 1, ".save " + " ".join(f"v({node})" for node in found) + "\n")
            return "".join(lines)
    return deck_text


def check_presets(text, found, deck):
    """Stop where a preset control differs from its .ic value by more than PRESET_TOLERANCE at the
    first time point of the transient, as it does where the operating point failed and ngspice started
    the transient without the .ic values. `text` is the run's log with the lines of with_preset_check."""
    values = measures(text)
    failed = [name.lower() for name in STEPPING_FAILED.findall(text)]
    cause = ""
    if failed or TRANSIENT_OP.search(text):
        cause = (f"; the operating point failed ({', '.join(failed) or 'no stepping logged'})"
                 + (" and ngspice started from a transient op, which drops .ic" if TRANSIENT_OP.search(text) else ""))
    for k, (node, preset) in enumerate(found.items()):
        value = values.get(f"{PRESET_PREFIX}{k}")
        if value is None:
            raise SimulationError(f"{deck}: no value of v({node}) at the first time point to check against its "
                                  f".ic preset of {preset:.4f} V")
        if abs(value - preset) > PRESET_TOLERANCE:
            raise SimulationError(f"{deck}: v({node}) is {value:.4f} V at the first time point against its .ic "
                                  f"preset of {preset:.4f} V, {abs(value - preset) * 1e3:.1f} mV off (more than "
                                  f"{PRESET_TOLERANCE * 1e3:.0f} mV): the transient did not start from the preset{cause}")


def outputs(deck_text):
    """Files that the deck's wrdata lines write."""
    return re.findall(r"^\s*wrdata\s+(\S+)", deck_text, re.I | re.M)


def run(deck_text, folder, name="run"):
    """Write the deck into folder, run ngspice in batch mode and return its log. The files of its
    wrdata lines are removed first and must exist afterwards, so no earlier run's output is read. Controls
    that the deck presets with .ic must hold their presets at the first time point (check_presets)."""
    os.makedirs(folder, exist_ok=True)
    found = presets(deck_text, folder)
    checked = with_preset_check(deck_text, found)
    preset = found if checked != deck_text else {}
    deck_text = checked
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
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log, "a") as out:
        out.write(f"\n* cpu {usage.ru_utime + usage.ru_stime:.1f} s\n")
    text = open(log, errors="replace").read()
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode}, see {log}")
    found = ERROR_LINE.search(text)
    if found:
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}', see {log}")
    missing = [path for path in written if not os.path.exists(path)]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)}, see {log}")
    check_presets(text, preset, deck)
    return text


def analysis_temperatures(log):
    """Temperatures (C) at which ngspice ran the analyses of a log, in order."""
    found = [float(value) for value in re.findall(r"^\s*Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if not found:
        raise ValueError("the log names no analysis temperature")
    return found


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


class _Held(threading.local):
    parts = None


_held = _Held()


class _Stream:
    """sys.stdout or sys.stderr that keeps what a task of side_by_side prints until its result is taken,
    so that the output keeps the order of a run one after another."""

    def __init__(self, stream, key):
        self.stream, self.key = stream, key

    def write(self, text):
        if _held.parts is None:
            return self.stream.write(text)
        _held.parts.append((self.key, text))
        return len(text)

    def __getattr__(self, name):
        return getattr(self.stream, name)


class Task:
    def __init__(self, future, parts):
        self.future, self.parts, self.taken = future, parts, False

    def show(self):
        """Print what the task has printed so far, through the caller's streams."""
        parts, self.parts[:] = list(self.parts), []
        for key, text in parts:
            getattr(sys, key).write(text)
        for key in sorted({key for key, _ in parts}):
            getattr(sys, key).flush()

    def result(self):
        """The task's value once it has ended, or its exception; what it printed comes first."""
        try:
            return self.future.result()
        finally:
            self.taken = True
            self.show()


class Runs:
    def __init__(self, workers):
        self.pool, self.tasks = ThreadPoolExecutor(workers), []

    def submit(self, function, *args, **kwargs):
        """Start function(*args, **kwargs) when a worker is free and return its Task. Workers take tasks
        in the order given, so a task may wait for the result of one submitted before it."""
        parts = []

        def call():
            _held.parts = parts
            try:
                return function(*args, **kwargs)
            finally:
                _held.parts = None

        task = Task(self.pool.submit(call), parts)
        self.tasks.append(task)
        return task


@contextlib.contextmanager
def side_by_side(workers=RUNS_AT_ONCE):
    """A pool of `workers` threads for independent parts of a bench, each of which runs its decks in
    its own folders. Take each task's result in the order of a run one after another: its output is
    printed then, and its failure raised. A task whose result was not taken is taken at the end, so
    no failure is lost; after a failure the tasks not yet started are dropped and the running ones
    are awaited."""
    streams = sys.stdout, sys.stderr
    sys.stdout, sys.stderr = (stream if isinstance(stream, _Stream) else _Stream(stream, key)
                              for stream, key in zip(streams, ("stdout", "stderr")))
    runs = Runs(workers)
    try:
        yield runs
        for task in runs.tasks:
            if not task.taken:
                task.result()
    except BaseException:
        runs.pool.shutdown(wait=True, cancel_futures=True)
        for task in runs.tasks:
            if not task.taken:
                task.show()
        raise
    finally:
        runs.pool.shutdown(wait=True)
        sys.stdout, sys.stderr = streams
