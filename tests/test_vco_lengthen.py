import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
CASES = os.path.join(ROOT, "tests", "cases")

import vco  # noqa: E402
from nutclk import measure, ngspice  # noqa: E402

SAVES = ["v(p0)", "v(n0)"]


def probe(folder, case, lengthen):
    """The tuning deck's probe on a case circuit: hinted at the probe period, one transient block."""
    lines = [f"* probe of {case}", f".include {os.path.join(CASES, case)}", ".options method=trap", ".control",
             f"set period = {vco.PROBE_PERIOD}", f"set bandperiod = {vco.PROBE_PERIOD}"]
    lines += vco.transient_block("probe", [], True, SAVES, lengthen=lengthen)
    lines += ['echo "probe_period = $period"', ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", str(folder), "probe")
    data = ngspice.read_columns(os.path.join(str(folder), "probe.txt"), ["p0", "n0"])
    try:
        edges = measure.edge_times(data["scale"], data["p0"] - data["n0"], 0.0)
    except ValueError:
        edges = np.array([])
    return edges, log


def test_a_slow_ring_lengthens_its_record(tmp_path):
    # 128.7 mhz against the probe's 400 mhz estimate: the first record holds about two crossings
    edges, log = probe(tmp_path, "slow_ring.spice", 2)
    assert edges.size >= vco.LEAST_CYCLES + 1
    assert measure.frequency(edges) == pytest.approx(128.7e6, rel=1e-3)
    # the period from the counted crossings, which the points after the probe start from
    assert float(ngspice.measures(log)["probe_period"]) == pytest.approx(1 / 128.7e6, rel=0.05)


def test_without_lengthening_the_slow_record_is_too_short(tmp_path):
    edges, _ = probe(tmp_path, "slow_ring.spice", 0)
    assert edges.size < vco.LEAST_CYCLES + 1


def test_a_dead_ring_is_not_rerun(tmp_path):
    edges, log = probe(tmp_path, "dead_ring.spice", 2)
    assert edges.size == 0
    assert log.count("No. of Data Rows") == 1


def test_the_retries_are_bounded(tmp_path):
    # one retry at the period of about two crossings in 15 ns still leaves too few crossings in a
    # ring ten times slower than the estimate
    slow = tmp_path / "slower.spice"
    slow.write_text("* ring at 40 mhz\nvp p0 0 sin(0.9 0.3 40meg)\nvn n0 0 sin(0.9 -0.3 40meg)\n")
    lines = ["* slower", f".include {slow}", ".options method=trap", ".control",
             f"set period = {vco.PROBE_PERIOD}"]
    lines += vco.transient_block("probe", [], True, SAVES, lengthen=1)
    lines += [".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", str(tmp_path), "probe")
    assert log.count("No. of Data Rows") <= 3
