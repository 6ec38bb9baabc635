import importlib.util
import os

import numpy as np
import pytest

BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "pump.py")
spec = importlib.util.spec_from_file_location("pump_bench", BENCH)
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)
ngspice = pump.ngspice

US = 1e-6


def exponential(tau, final=3e-6, start=1e-6, stop=50e-6, initial=0.0):
    t = np.linspace(0, stop, 20001)
    value = np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))
    return t, value


def test_settling_of_an_exponential():
    t, current = exponential(0.5 * US)
    found = pump.settling_time(t, current, 1 * US, 3e-6)
    assert found == pytest.approx(0.5 * US * np.log(100), rel=2e-3)
    slower = pump.settling_time(*exponential(1 * US), 1 * US, 3e-6)
    assert slower == pytest.approx(2 * found, rel=2e-3)


def test_settling_from_above_and_of_a_net_current():
    t, current = exponential(0.5 * US, final=-2e-6, initial=1e-6)
    assert pump.settling_time(t, current, 1 * US, 3e-6) == pytest.approx(0.5 * US * np.log(100), rel=2e-3)
    t, net = exponential(0.4 * US, final=0.0, initial=-3e-6)
    assert pump.settling_time(t, net, 1 * US, 3e-6) == pytest.approx(0.4 * US * np.log(100), rel=2e-3)


def test_settled_from_the_start_and_a_late_excursion():
    t = np.linspace(0, 50e-6, 5001)
    steady = np.full(t.size, 3e-6)
    assert pump.settling_time(t, steady, 1 * US, 3e-6) == 0.0
    kicked = steady.copy()
    kicked[(t > 20 * US) & (t < 21 * US)] += 1e-6
    assert pump.settling_time(t, kicked, 1 * US, 3e-6) == pytest.approx(20 * US, abs=0.02 * US)


def test_unsettled_and_garbled_records_fail():
    t, current = exponential(20 * US)
    with pytest.raises(ValueError, match="not settled"):
        pump.settling_time(t, current, 1 * US, 3e-6)
    t, current = exponential(0.5 * US)
    with pytest.raises(ValueError):
        pump.settling_time(t, current, 1 * US, 0.0)
    with pytest.raises(ValueError):
        pump.settling_time(t[::-1], current, 1 * US, 3e-6)
    with pytest.raises(ValueError):
        pump.settling_time(t, current[:-1], 1 * US, 3e-6)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        pump.settling_time(t, broken, 1 * US, 3e-6)
    with pytest.raises(ValueError):
        pump.settling_time(t, current, 49 * US, 3e-6)


def test_mismatch_sign_and_size():
    assert pump.mismatch_pct([1.02e-6], [0.98e-6])[0] == pytest.approx(4.0)
    assert pump.mismatch_pct([0.98e-6], [1.02e-6])[0] == pytest.approx(-4.0)
    assert pump.mismatch_pct([2e-6], [1e-6])[0] == pytest.approx(200 / 3)


def test_mismatch_rejects_dead_or_garbled_pumps():
    with pytest.raises(ValueError, match="not positive"):
        pump.mismatch_pct([1e-6, 0.0], [1e-6, 1e-6])
    with pytest.raises(ValueError, match="not positive"):
        pump.mismatch_pct([1e-6], [-1e-6])
    with pytest.raises(ValueError):
        pump.mismatch_pct([1e-6, 1e-6], [1e-6])
    with pytest.raises(ValueError):
        pump.mismatch_pct([np.nan], [1e-6])
    with pytest.raises(ValueError):
        pump.mismatch_pct([], [])


def test_code_bits():
    assert pump.bits(33) == [1, 0, 0, 0, 0, 1]
    assert pump.bits(1) == [1, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        pump.bits(64)


def test_code_step_deck_steps_each_bit_once():
    deck = pump.step_deck("header.spice", "cells.spice", 1.8, 12)
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vc")}
    assert len(sources) == 6
    # 32 is bit 5 alone, 12 is bits 2 and 3
    for k, (before, after) in enumerate([(0, 0), (0, 0), (0, 1), (0, 1), (0, 0), (1, 0)]):
        values = sources[f"vc{k}"].split("pwl(")[1].rstrip(")").split()
        assert float(values[1]) == 1.8 * before and float(values[-1]) == 1.8 * after
        assert float(values[-2]) == pytest.approx(pump.STEP_AT + pump.STEP_EDGE)
    assert "xmu=0.49" in deck


def test_analysis_temperatures_in_order():
    log = ("Circuit: * pump\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
           "No. of Data Rows : 5\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n")
    assert ngspice.analysis_temperatures(log) == [-40.0, 125.0]
    with pytest.raises(ValueError, match="no analysis temperature"):
        ngspice.analysis_temperatures("Circuit: * pump\nNo. of Data Rows : 5\n")


def test_currents_deck_runs_every_code_and_the_asked_temperature():
    deck = pump.currents_deck("h.spice", "n.spice", 1.71, temp=-40, pumps=("int",))
    assert deck.count("\ndc vhold ") == len(pump.CODES)
    for code in pump.CODES:
        assert f"wrdata currents_c{code}.txt" in deck
    assert "\n.temp -40\n" in deck
    assert " cp_prop" not in deck and " loop_filter" not in deck and deck.count(" cp_int") == 3
    assert "i(vmp_" not in deck
    whole = pump.currents_deck("h.spice", "n.spice", 1.8)
    assert ".temp" not in whole and whole.count(" cp_prop") == 3 and whole.count(" loop_filter") == 3
    # code 33 sets bits 0 and 5 before its sweep
    before = whole.split("wrdata currents_c33.txt")[0].split("wrdata currents_c1.txt")[1]
    assert "alter vc0 dc = 1.8" in before and "alter vc5 dc = 1.8" in before and "alter vc1 dc = 0" in before
