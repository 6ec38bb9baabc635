import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
CASES = os.path.join(ROOT, "tests", "cases")

import vco  # noqa: E402
from nutclk import ngspice  # noqa: E402

SAVES = ["v(p0)", "v(n0)", "i(vring)"] + ["v(gs)", "v(ds)", "v(th)", "v(dsat)"] * 2
LEVELS = [(0.2, 0.3), (0.3, 0.3), (0.4, 0.3), (0.4, 0.5)]


def expected(vint, vprop):
    return 1e9 - 1e9 * vint - 0.5e9 * vprop


def run_chain(folder, case, first, later):
    """One chain through LEVELS on a case circuit, the first estimate `first`, the later ones as
    factors on the one before; returns its points, the log and the stored periods."""
    points = [(f"x{index}", 0, vint, vprop) for index, (vint, vprop) in enumerate(LEVELS)]
    lines = [f"* chain on {case}", f".include {os.path.join(CASES, case)}", ".options method=trap", ".control",
             "save " + " ".join(SAVES + ["v(vint)", "v(vprop)"])] + [f"set kept{index} = 0" for index in range(4)]
    lines += vco.chain_block(vco.chain_file(points), LEVELS, [f"set period = {first}"],
                             [f"$e{index - 1} * {factor}" for index, factor in enumerate(later, 1)], True, SAVES,
                             [f"kept{index}" for index in range(len(LEVELS))])
    lines += ['echo "kept = $kept0 $kept1 $kept2 $kept3"', ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", str(folder), "chain")
    kept = [line for line in log.splitlines() if line.startswith("kept = ")]
    return points, log, [float(word) for word in kept[0].split()[2:]]


def test_each_point_of_a_chain_reads_its_own_levels(tmp_path):
    points, log, kept = run_chain(tmp_path, "chain_ring.spice", 1 / 650e6, [1.18, 1.22, 1.28])
    assert log.count("No. of Data Rows") == 1
    results = vco.chain_records(str(tmp_path), points, {}, 1.8, again=False)
    for (name, _, vint, vprop), period in zip(points, kept):
        assert results[name]["frequency"] == pytest.approx(expected(vint, vprop), rel=1e-3)
        assert 1 / period == pytest.approx(expected(vint, vprop), rel=0.01)
    assert results["x0"]["power"] == pytest.approx(1.8 * 1e-3, rel=1e-3)
    assert results["x3"]["margin"] == pytest.approx(0.5, abs=1e-6)


def test_a_short_estimate_runs_the_chain_again(tmp_path):
    # estimates a fifth short of every point: too few crossings, one more run at the measured periods
    points, log, _ = run_chain(tmp_path, "chain_ring.spice", 0.8 / 650e6, [1.18, 1.22, 1.28])
    assert log.count("No. of Data Rows") == 2
    results = vco.chain_records(str(tmp_path), points, {}, 1.8, again=False)
    for name, _, vint, vprop in points:
        assert results[name]["frequency"] == pytest.approx(expected(vint, vprop), rel=1e-3)


def test_a_dead_ring_is_not_rerun(tmp_path):
    points, log, kept = run_chain(tmp_path, "dead_ring_controls.spice", 1 / 650e6, [1.1, 1.1, 1.1])
    assert log.count("No. of Data Rows") == 1
    assert kept == [0, 0, 0, 0]
    results = vco.chain_records(str(tmp_path), points, {}, 1.8, again=False)
    assert all(result["frequency"] is None for result in results.values())


def test_levels_not_in_the_record_give_no_frequency(tmp_path):
    points, _, _ = run_chain(tmp_path, "chain_ring.spice", 1 / 650e6, [1.18, 1.22, 1.28])
    assert vco.record(str(tmp_path), vco.chain_file(points), 1.8, (0.25, 0.3))["frequency"] is None
    with pytest.raises(ngspice.SimulationError):
        vco.record(str(tmp_path), "chain_missing", 1.8, (0.2, 0.3))


def test_chains_split_at_bands_breaks_and_the_probe():
    points = [("probe", 0, 0.4, 0.4), ("a", 0, 0.3, 0.4), ("b", 0, 0.4, 0.4), ("c", 1, 0.3, 0.4),
              ("d", 1, 0.4, 0.4), ("e", 1, 0.5, 0.4)]
    names = [[point[0] for point in group] for group in vco.chains(points, {"probe": 1e-9}, True)]
    assert names == [["probe"], ["a", "b"], ["c", "d", "e"]]
    names = [[point[0] for point in group] for group in vco.chains(points[1:], {}, False, breaks=["e"])]
    assert names == [["a", "b"], ["c", "d"], ["e"]]


def test_a_chain_that_returns_reads_its_first_point_at_the_end(tmp_path):
    points = [("x0", 0, 0.2, 0.3), ("x1", 0, 0.4, 0.5)]
    levels = [(0.2, 0.3), (0.4, 0.5), (0.2, 0.3)]
    lines = ["* chain back to its first point", f".include {os.path.join(CASES, 'chain_ring.spice')}",
             ".options method=trap", ".control", "save " + " ".join(SAVES + ["v(vint)", "v(vprop)"]),
             "set period = 1.54e-9"]
    lines += vco.chain_block(vco.chain_file(points), levels, [], ["$e0 * 2.3", "$e0"], True, SAVES, [None] * 3)
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", str(tmp_path), "chain")
    again = vco.chain_records(str(tmp_path), points, {}, 1.8)
    for name, _, vint, vprop in points:
        assert again[name]["frequency"] == pytest.approx(expected(vint, vprop), rel=1e-3)
