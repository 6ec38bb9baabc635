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


def write_hot(folder, dead=(), short=(), vdd=1.89, period=1.25e-9):
    """A hot.txt of a ring at `period` with its outputs: full square waves, flat at mid-supply for
    the names in `dead`, and for those in `short` pulses that stop at 60% of the supply."""
    t = np.arange(0, phases.HOT_STOP, period / 50)
    ring = 0.07 * np.sin(2 * np.pi * t / period)
    square = np.where(np.sin(2 * np.pi * t / period - 1.0) > 0, vdd, 0.0)
    columns = {"v(p0)": 1.6 + ring, "v(n0)": 1.6 - ring}
    for name in phases.HOT_OUTPUTS:
        columns[name] = (np.full_like(t, vdd / 2) if name in dead else
                         np.minimum(square, 0.6 * vdd) if name in short else square)
    for name, ratio in (("v(prescaled)", 4), ("v(div_out)", 16)):
        columns[name] = np.where(np.sin(2 * np.pi * t / (ratio * period)) > 0, vdd, 0.0)
    data = np.column_stack([x for name in phases.HOT_SAVES for x in (t, columns[name])])
    np.savetxt(os.path.join(folder, "hot.txt"), data)


def test_hot_figures_of_running_outputs(tmp_path):
    write_hot(tmp_path)
    found = phases.hot_figures(str(tmp_path), 1.89)
    assert found["f_mhz"] == pytest.approx(800, rel=1e-3)
    assert found["clock_pct"] == pytest.approx(100)
    assert found["prescaler_cycles"] in (9, 10) and found["divider_cycles"] in (1, 2)


@pytest.mark.parametrize("case", [{"dead": ("v(clk3)",)}, {"short": ("v(clkdiv)",)}])
def test_hot_figures_of_a_stopped_output(tmp_path, case):
    write_hot(tmp_path, **case)
    found = phases.hot_figures(str(tmp_path), 1.89)
    assert found["clock_pct"] == 0
    assert found["worst"] == (case.get("dead") or case.get("short"))[0]


def test_hot_figures_without_a_ring_fail(tmp_path):
    write_hot(tmp_path, period=20e-9)
    with pytest.raises(phases.BenchError):
        phases.hot_figures(str(tmp_path), 1.89)


def test_hot_deck_runs_hot_with_the_divider_in_place(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(f".subckt {name} a b\n.ends" for name in
                                 ("vco", "bias", "cml2cmos", "sky130_fd_sc_hd__inv_4")) + "\n")
    deck = phases.hot_deck("header.spice", str(netlist), 1.71, 4)
    assert f".temp {phases.HOT_TEMP}" in deck
    assert "xpre clkdiv mc prescaled vdd 0 div_tspc" in deck and "div_static" in deck
    assert "xldiv clkdiv" not in deck
    assert "vsupply vdd 0 1.71" in deck
