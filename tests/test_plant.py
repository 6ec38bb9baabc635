import copy
import json
import math
import os

import pytest

from nutclk.plant import ParameterError, Plant, check, load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "logic")
WINDOW = [0.3, 0.45, 0.6]
STEP = 7e7


def quadratic(v):
    return 1.2e9 - 8e8 * v + 4e8 * v * v


def parameters(**changes):
    params = {"corner": "known", "vdd": 1.8, "f_ref_hz": 50e6, "window_v": list(WINDOW),
              "band_hz": [[quadratic(v) + STEP * (band - 2) for v in WINDOW] for band in range(16)],
              "kvi_hz_per_v": -4e8, "kvp_hz_per_v": -3e8, "force_tau_s": 2e-7, "bias_settle_s": 1e-6,
              "acquire_tau_s": 1e-6, "band_tau_s": 0.0}
    params.update(changes)
    return params


def test_frequency_at_taps_and_outside():
    plant = Plant(parameters())
    for band in (0, 9, 15):
        for v in WINDOW + [0.37, 0.52]:
            assert plant.ring_hz(band, v) == pytest.approx(quadratic(v) + STEP * (band - 2), rel=1e-12)
    slope_low = -8e8 + 8e8 * WINDOW[0]
    assert plant.ring_hz(3, 0.1) == pytest.approx(quadratic(0.3) + STEP + slope_low * -0.2, rel=1e-12)
    slope_high = -8e8 + 8e8 * WINDOW[2]
    assert plant.ring_hz(3, 0.9) == pytest.approx(quadratic(0.6) + STEP + slope_high * 0.3, rel=1e-12)
    assert plant.ring_hz(3, 0.45, vprop=0.55) == pytest.approx(quadratic(0.45) + STEP - 3e8 * 0.1, rel=1e-12)


def test_solve_picks_root_near_guess():
    plant = Plant(parameters())
    curve = plant.curves[0]
    for v in (0.32, 0.45, 0.58, 0.2, 0.75):
        assert curve.solve(curve(v), v) == pytest.approx(v, abs=1e-9)
    assert curve.solve(1e6, 0.4) is not None and curve.solve(1e6, 0.4) > 1.0


def test_force_settling_and_divide_ratio():
    plant = Plant(parameters(), vint=0.45)
    plant.advance(0.0, band=5, nsel=4, force=1, sel=1, pfd_en=0, div_rst=0)
    tau = 2e-7
    assert plant.vint(tau) == pytest.approx(0.3 + 0.15 * math.exp(-1), abs=1e-12)
    assert plant.vint(5 * tau) == pytest.approx(0.3 + 0.15 * math.exp(-5), abs=1e-12)
    expected = (quadratic(plant.vint(tau)) + 3 * STEP) / 16
    assert plant.frequency(tau) == pytest.approx(expected, rel=1e-12)
    plant.advance(tau, sel=2)
    assert plant.vint(2 * tau) == pytest.approx(0.6 + (plant.vint(tau) - 0.6) * math.exp(-1), abs=1e-12)


def test_edges_after_divider_reset():
    plant = Plant(parameters(), vint=0.45)
    plant.advance(0.0, band=2, nsel=0, force=0, div_rst=1)
    assert plant.next_edge(0.0, 1.0) is None
    plant.advance(1e-7, div_rst=0)
    rate = quadratic(0.45) / 12
    rise = plant.next_edge(1e-7, 1.0)
    assert rise[0] == pytest.approx(1e-7 + 1 / rate, abs=1e-15) and rise[1] == 1
    fall = plant.next_edge(rise[0], 1.0, rise[2])
    assert fall[0] == pytest.approx(1e-7 + 1.5 / rate, abs=1e-15) and fall[1] == 0
    assert plant.next_edge(rise[0], rise[0] + 0.2 / rate, rise[2]) is None


def test_release_taps_on_the_ladder():
    plant = Plant(parameters())
    # vlo, vmid, vhi and the release taps at 3, 5, 9 and 11 fourteenths of the window
    found = [plant.tap(sel) for sel in range(8)]
    assert found == pytest.approx([0.45, 0.3, 0.6, 0.3 + 0.3 * 3 / 14, 0.3 + 0.3 * 5 / 14, 0.3 + 0.3 * 9 / 14,
                                   0.3 + 0.3 * 11 / 14, 0.45], abs=1e-12)
    plant.advance(0.0, band=5, force=1, sel=6)
    assert plant.vint(1e-5) == pytest.approx(0.3 + 0.3 * 11 / 14, abs=1e-9)


def test_prescaler_edges_run_through_divider_reset():
    plant = Plant(parameters(), vint=0.45)
    plant.advance(0.0, band=2, nsel=0, force=0, div_rst=0)
    rate = quadratic(0.45) / 4
    low = plant.next_pre_edge(0.0, 1.0)
    assert low[0] == pytest.approx(0.5 / rate, abs=1e-15) and low[1] == 0
    rise = plant.next_pre_edge(low[0], 1.0, low[2])
    assert rise[0] == pytest.approx(1 / rate, abs=1e-15) and rise[1] == 1
    fall = plant.next_pre_edge(rise[0], 1.0, rise[2])
    assert fall[0] == pytest.approx(1.5 / rate, abs=1e-15) and fall[1] == 0
    # the divider's reset stops div_out, not pre, whose phase runs on
    plant.advance(fall[0], div_rst=1)
    assert plant.next_edge(fall[0], 1.0) is None
    again = plant.next_pre_edge(fall[0], 1.0, fall[2])
    assert again[0] == pytest.approx(2 / rate, abs=1e-15) and again[1] == 1
    assert plant.next_pre_edge(again[0], again[0] + 0.2 / rate, again[2]) is None
    # a swallowing divider has no steady divide by 4
    plant.advance(again[0], nsel=1)
    with pytest.raises(ValueError, match="swallows"):
        plant.next_pre_edge(again[0], 1.0)


def test_acquisition_settles_to_reference():
    plant = Plant(parameters(bias_settle_s=0.0), vint=0.45)
    plant.advance(0.0, band=0, nsel=4, force=0, sel=0, pfd_en=1, ref_edge=0.0)
    assert plant.kind == "acquire"
    settled = plant.curves[0].solve(16 * 50e6, 0.45)
    assert 0.3 < settled < 0.45
    start = plant.frequency(0.0)
    assert start == pytest.approx((quadratic(0.45) - 2 * STEP) / 16, rel=1e-9)
    assert plant.frequency(2e-5) == pytest.approx(50e6, rel=1e-9)
    assert plant.vint(2e-5) == pytest.approx(settled, abs=1e-6)
    error = plant.phase(2e-5) - 2e-5 * 50e6
    assert abs(error - round(error)) < 1e-6


def test_pumps_dead_until_bias_settles():
    plant = Plant(parameters(bias_settle_s=1e-6), vint=0.45)
    plant.advance(0.0, band=0, force=0, pfd_en=1)
    assert plant.kind == "hold" and plant.wake() == 1e-6
    plant.advance(1e-6)
    assert plant.kind == "acquire"


def test_unreachable_target_runs_to_a_rail():
    slow = Plant(parameters(f_ref_hz=80e6), vint=0.45)
    slow.advance(2e-6, band=0, nsel=4, force=0, pfd_en=1)
    assert slow.kind == "runaway" and slow.target == 0.0
    fast = Plant(parameters(), vint=0.45)
    fast.advance(2e-6, band=15, nsel=0, force=0, pfd_en=1)
    assert fast.kind == "runaway" and fast.target == pytest.approx(1.8)
    stopped = Plant(parameters(), vint=0.45)
    stopped.advance(2e-6, band=0, nsel=4, force=0, pfd_en=1, ref_running=False)
    assert stopped.target == pytest.approx(1.8)


def test_held_divider_pumps_toward_the_fast_rail():
    plant = Plant(parameters(bias_settle_s=0.0), vint=0.45)
    plant.advance(0.0, band=0, nsel=4, force=0, pfd_en=1, div_rst=1)
    assert plant.kind == "runaway" and plant.target == 0.0
    assert plant.vint(1e-7) < 0.45
    plant.advance(1e-7, div_rst=0)
    assert plant.kind == "acquire"


def test_edge_at_the_limit_is_found():
    plant = Plant(parameters(), vint=0.45)
    plant.advance(0.0, band=2, nsel=0, force=0, div_rst=1)
    plant.advance(1e-7, div_rst=0)
    rise = plant.next_edge(1e-7, 1.0)
    assert plant.next_edge(1e-7, rise[0]) == pytest.approx(rise, abs=1e-15)
    assert plant.next_edge(1e-7, rise[0] - 1e-12) is None


@pytest.mark.parametrize("change", [
    {"band_hz": [[8e8, 7.5e8, 7e8]] * 15},
    {"band_hz": [[8e8, 7.5e8]] * 16},
    {"window_v": [0.45, 0.3, 0.6]},
    {"window_v": [0.3, 0.45]},
    {"vdd": float("nan")},
    {"vdd": "1.8"},
    {"force_tau_s": -1e-7},
    {"acquire_tau_s": 0.0},
    {"corner": ""},
    {"band_tau_s": -1e-9},
    {"band_tau_s": float("inf")},
])
def test_garbled_parameter_set_fails(change):
    with pytest.raises(ParameterError):
        check(parameters(**change))


def test_missing_field_fails(tmp_path):
    params = parameters()
    del params["kvi_hz_per_v"]
    path = tmp_path / "set.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ParameterError, match="kvi_hz_per_v"):
        load(str(path))
    path.write_text("{\"corner\": ")
    with pytest.raises(ValueError):
        load(str(path))


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_corner_sets_load(name):
    params = load(os.path.join(CASES, name + ".json"))
    plant = Plant(params)
    for band in range(15):
        assert plant.ring_hz(band + 1, plant.vmid) > plant.ring_hz(band, plant.vmid)
        assert plant.ring_hz(band, plant.vlo) > plant.ring_hz(band, plant.vhi)


def test_lock_time_in_icarus(tmp_path):
    from nutclk.cosim import lock_time

    params = load(os.path.join(CASES, "tt.json"))
    seconds = lock_time(params, 4, str(tmp_path / "tt"))
    assert 15e-6 < seconds < 30e-6
    unreachable = copy.deepcopy(params)
    unreachable["band_hz"] = [[f * 0.5 for f in row] for row in unreachable["band_hz"]]
    with pytest.raises(RuntimeError, match="calibration error"):
        lock_time(unreachable, 4, str(tmp_path / "unreachable"))
    with pytest.raises(ParameterError):
        lock_time({"corner": "tt"}, 4, str(tmp_path / "garbled"))


def test_detector_window_by_corner():
    from nutclk.plant import detector_window
    lead, lag = detector_window({"corner": "ss_hot"})
    assert lead == pytest.approx(251.9e-12) and lag == pytest.approx(212.8e-12)
    with pytest.raises(ParameterError):
        detector_window({"corner": "nokit"})
    with pytest.raises(ParameterError):
        detector_window({})


def test_inside_window_edges_and_sides():
    from nutclk.plant import inside_window
    window = (200.0, 100.0)
    # lag is held to 100, lead to 200, against the edge before and the edge after
    assert inside_window(1099.0, 1000.0, None, window)
    assert not inside_window(1101.0, 1000.0, None, window)
    assert inside_window(1801.0, None, 2000.0, window)
    assert not inside_window(1799.0, None, 2000.0, window)
    assert inside_window(1801.0, 1000.0, 2000.0, window)
    assert not inside_window(1500.0, 1000.0, 2000.0, window)
    # no reference edge at all is a miss
    assert not inside_window(1000.0, None, None, window)


def test_band_step_lags_with_the_band_bench_time_constant():
    tau = 1e-7
    plant = Plant(parameters(band_tau_s=tau), vint=0.45)
    plant.advance(0.0, band=8, nsel=4, force=1, sel=0, pfd_en=0, div_rst=0)
    before = plant.ring_hz(8, 0.45)
    plant.advance(2e-7, band=12)
    after = plant.ring_hz(12, 0.45)
    assert plant.ring_rate(2e-7) == pytest.approx(before, rel=1e-12)
    assert plant.ring_rate(3e-7) == pytest.approx(after + (before - after) * math.exp(-1), rel=1e-12)
    assert plant.frequency(4e-7) == pytest.approx((after + (before - after) * math.exp(-2)) / 16, rel=1e-12)
    # a segment restart keeps the lag; cycles are the integral of the lagging rate
    plant.advance(3e-7)
    assert plant.ring_rate(4e-7) == pytest.approx(after + (before - after) * math.exp(-2), rel=1e-12)
    cycles = plant.ring_cycles(6e-7) - plant.ring_cycles(3e-7)
    exact = after * 3e-7 + (before - after) * tau * (math.exp(-1) - math.exp(-4))
    assert cycles == pytest.approx(exact, abs=0.01)
    # without a lag the step is at once
    plant = Plant(parameters(), vint=0.45)
    plant.advance(0.0, band=8, nsel=4, force=1, sel=0, pfd_en=0, div_rst=0)
    plant.advance(2e-7, band=12)
    assert plant.ring_rate(2e-7) == pytest.approx(after, rel=1e-12)


def test_band_time_constant_from_the_band_bench():
    from nutclk.plant import band_tau
    # ss_cold: 8 to 7 from 749.35 to 691.96 MHz within 0.5% after 391.1 ns is the slowest of its four steps
    assert band_tau("ss_cold") == pytest.approx(391.1e-9 / math.log(57.39 / (0.005 * 691.96)), rel=1e-9)
    # tt: 7 to 8 from 968.1 to 1033.4 MHz after 12.6 ns, slower than 0 to 15 after 14.8 ns
    assert band_tau("tt") == pytest.approx(12.6e-9 / math.log(65.3 / (0.005 * 1033.4)), rel=1e-9)
    assert check(dict(parameters(corner="ss_hot"), band_tau_s=2e-8))["band_tau_s"] == 2e-8
    without = parameters(corner="ss_hot")
    del without["band_tau_s"]
    assert check(without)["band_tau_s"] == pytest.approx(band_tau("ss_hot"), rel=1e-12)
    del without["corner"]
    with pytest.raises(ParameterError):
        check(dict(without, corner="nokit"))
