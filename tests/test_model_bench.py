import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

V = np.linspace(0.25, 0.70, 19)


def record(code, slope=0.0):
    """Pump currents a step of code, 1 uA a code for the proportional pump and 0.15 for the integral."""
    base = code * (1 + slope * (V - 0.45))
    return (V, base * 1.00e-6, base * 0.98e-6, base * 0.150e-6, base * 0.151e-6)


def test_fill_codes_is_linear_in_the_code():
    filled = bench.fill_codes({25: record(25), 35: record(35, slope=0.1)})
    assert sorted(filled) == list(range(25, 36))
    share = 3 / 10
    for k in range(1, 5):
        expected = (1 - share) * record(25)[k] + share * record(35, slope=0.1)[k]
        assert np.allclose(filled[28][k], expected, rtol=1e-12)
    currents, how = bench.pump_currents_at(filled, {25, 35}, 28, 0.45, 0.45)
    assert currents["i_int_dn"] == pytest.approx(28 * 0.151e-6)
    assert currents["i_prop_up"] == pytest.approx(28 * 1.00e-6)
    assert currents["i_prop_dn"] == pytest.approx(28 * 0.98e-6)
    assert "between measured" in how
    assert bench.pump_currents_at(filled, {25, 35}, 35, 0.45, 0.45)[1] == "measured at the code"


def test_a_code_beyond_the_measured_ones_is_scaled_from_the_nearest():
    filled = bench.fill_codes({25: record(25), 35: record(35)})
    currents, how = bench.pump_currents_at(filled, {25, 35}, 37, 0.45, 0.45)
    assert currents["i_int_up"] == pytest.approx(37 * 0.150e-6)
    assert currents["i_int_dn"] == pytest.approx(37 * 0.151e-6)
    assert how == "scaled from code 35"


def test_fill_codes_refuses_records_on_other_voltages():
    other = record(35)
    other = (other[0] + 0.01,) + other[1:]
    with pytest.raises(bench.BenchError, match="different voltages"):
        bench.fill_codes({25: record(25), 35: other})
