import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("phases_bench", os.path.join(ROOT, "benches", "phases.py"))
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)


@pytest.mark.parametrize("windows", [phases.FIRST_WINDOWS, phases.WINDOWS])
@pytest.mark.parametrize("pull", [-phases.PULL, 0.0, phases.PULL])
def test_record_from_state_holds_its_windows(windows, pull):
    # clk0 rises every period from the state's edge at 0; the record must start before the edge that
    # ends the settling time and hold every window after it
    period = phases.PERIOD / (1 + pull)
    edges = np.arange(1, 40) * period
    start, stop = phases.record_span(windows, True)
    inside = edges[(edges >= start) & (edges <= stop)]
    assert inside[0] == pytest.approx(phases.STATE_SETTLE_CYCLES * period)
    assert inside.size >= phases.WINDOW_CYCLES * windows + 1


def test_record_from_kick_waits_longer():
    assert phases.record_span(2, False)[0] == pytest.approx(phases.SETTLE_CYCLES * phases.PERIOD)
    assert phases.record_span(2, True)[0] < phases.record_span(2, False)[0]
    assert phases.record_span(3, True)[1] - phases.record_span(2, True)[1] == pytest.approx(
        phases.WINDOW_CYCLES * phases.PERIOD)


def test_tuned_voltage_is_read_once(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("tuned 5 0.4225 7.8462E+08 0.368288\n")
    assert phases.read_tuned(str(path)) == pytest.approx(0.368288)
    path.write_text("tuned 5 0.4225 7.8462E+08 0.368288\ntuned 5 0.4225 7.9E+08 0.4\n")
    with pytest.raises(phases.BenchError):
        phases.read_tuned(str(path))
    path.write_text("record 5 0.4225\n")
    with pytest.raises(phases.BenchError):
        phases.read_tuned(str(path))
    with pytest.raises(phases.BenchError):
        phases.read_tuned(str(tmp_path / "none.txt"))


def test_every_preset_corner_has_a_state_and_a_slope():
    assert set(phases.PRESET) == set(phases.START_STATE) == set(phases.SLOPE)
    for corner, state in phases.START_STATE.items():
        assert {f"{side}{stage}" for side in "pn" for stage in range(4)} <= set(state)
        assert {f"xbuf.xi{k}.g" for k in range(8)} <= set(state)
        assert phases.SLOPE[corner] < 0
