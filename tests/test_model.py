import json
import math
import os
import re

import numpy as np
import pytest

from nutclk import model
from nutclk.model import LoopParameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PS = 1e-12
F_REF = 50e6
N = 16
GAIN = -400e6


def parameters(**changes):
    values = dict(f_ref=F_REF, n=N, kvi=-352e6, kvp=-352e6, i_int_up=3.3e-6, i_int_dn=3.3e-6,
                  i_prop_up=24.4e-6, i_prop_dn=24.4e-6, ci=11.2e-12, cp=1.3e-12, rp=12e3, r_vref=280,
                  overlap=0.6e-9, divider_delay=1e-9)
    values.update(changes)
    return LoopParameters(**values)


def second_order(natural, damping):
    """A loop whose sampled model approaches H(s) = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2):
    a far ripple pole, no delay, sampling a hundred times faster than wn."""
    period, rs, ci = 1 / F_REF, 12e3, 10e-12
    a = natural ** 2 * period
    b = 2 * damping * natural * period
    i_int = a * N * F_REF * ci / -GAIN
    i_prop = b * N * F_REF / (-GAIN * rs)
    return parameters(kvi=GAIN, kvp=GAIN, i_int_up=i_int, i_int_dn=i_int, i_prop_up=i_prop, i_prop_dn=i_prop,
                      ci=ci, cp=period * 1e-4 / rs, rp=rs, r_vref=0.0, overlap=0.0, divider_delay=0.0)


def test_first_order_step_has_closed_form():
    # integral path negligible and ripple pole far: each cycle removes the share b of the error
    rs = 10e3
    current = 60e-6
    p = parameters(kvi=GAIN, kvp=GAIN, i_int_up=1e-15, i_int_dn=1e-15, ci=1e-6, i_prop_up=current, i_prop_dn=current,
                   cp=1e-3 / F_REF / rs, rp=rs, r_vref=0.0, overlap=0.0, divider_delay=0.0)
    share = -GAIN * current * rs / (N * F_REF)
    assert share == pytest.approx(0.3)
    for step in (10 * PS, -10 * PS):
        errors = model.phase_step(p, step, 12)
        assert errors[0] == step
        assert np.allclose(errors, step * (1 - share) ** np.arange(12), atol=1e-4 * PS, rtol=0)


def test_small_step_follows_sampled_impulse_response():
    # the linear recursion e_k = step - sum_j h_(k-j) e_j with h_m = T l_c(mT - d)
    p = parameters(overlap=0.0)
    a, b = model._gains(p)
    period, tau, delay = 1 / F_REF, model.ripple_tau(p), p.divider_delay
    cycles = 80
    lag = np.arange(1, cycles) * period - delay
    response = np.concatenate(([0.0], a * lag + b * (1 - np.exp(-lag / tau))))
    step = 1e-3 * PS
    linear = np.zeros(cycles)
    for k in range(cycles):
        linear[k] = step - sum(response[k - j] * linear[j] for j in range(k))
    assert np.allclose(model.phase_step(p, step, cycles), linear, atol=1e-4 * step, rtol=0)


def test_static_offset_follows_integral_mismatch():
    overlap = 0.8e-9
    low = parameters(i_int_up=3.0e-6, i_int_dn=3.3e-6, overlap=overlap)
    high = parameters(i_int_up=3.3e-6, i_int_dn=3.0e-6, overlap=overlap)
    assert model.static_offset(low) == pytest.approx(overlap * 0.1, rel=1e-9)
    assert model.static_offset(high) == pytest.approx(-overlap * 0.3 / 3.0, rel=1e-9)
    assert model.locked_state(low)[2] == pytest.approx(overlap * 0.1, rel=1e-9)
    assert model.static_offset(parameters(overlap=overlap)) == 0.0


def test_peaking_and_bandwidth_of_second_order():
    natural = 2 * np.pi * 20e3
    for damping in (0.7, 1.0, 1.5):
        x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
        peak = (1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x)
        corner = 1 + 2 * damping ** 2
        bandwidth = natural / (2 * np.pi) * math.sqrt(corner + math.sqrt(corner ** 2 + 1))
        p = second_order(natural, damping)
        assert model.peaking(p) == pytest.approx(10 * math.log10(peak), abs=0.01)
        assert model.bandwidth(p) == pytest.approx(bandwidth, rel=0.01)


def test_peaking_falls_with_damping():
    natural = 2 * np.pi * 300e3
    values = [model.peaking(second_order(natural, damping)) for damping in (0.7, 1.4)]
    assert values[0] > 2.0 and values[1] < 1.0


def test_reference_and_ring_transfers_add_to_one_without_delay():
    p = parameters(divider_delay=0.0)
    f = np.logspace(3, 7, 40)
    found = model.transfers(p, f)
    assert np.allclose(found["ref"] + found["vco"], 1.0, atol=1e-9)
    assert abs(found["ref"][0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(found["vco"][0]) < 1e-3
    delayed = model.transfers(parameters(), f)
    assert abs(delayed["vco"][-1]) == pytest.approx(1.0, abs=0.1)
    assert set(found) == {"ref", "vco", "vprop", "i_prop", "i_int"}


def test_node_transfers_scale_with_their_paths():
    p = parameters()
    f = np.array([5e6])
    found = model.transfers(p, f)
    rs = p.rp + p.r_vref
    assert abs(found["i_prop"][0] / found["vprop"][0]) == pytest.approx(rs, rel=1e-9)
    s = 2j * np.pi * 5e6
    expected = -p.kvi / (N * F_REF * p.ci * s ** 2) * found["vco"][0]
    assert found["i_int"][0] == pytest.approx(expected, rel=1e-9)


def test_bandwidth_rises_with_pump_current():
    low = parameters()
    high = parameters(i_prop_up=36.6e-6, i_prop_dn=36.6e-6, i_int_up=4.95e-6, i_int_dn=4.95e-6)
    assert model.bandwidth(high) > 1.3 * model.bandwidth(low)


@pytest.mark.parametrize("changes", [
    {"kvi": 352e6}, {"kvp": 0.0}, {"i_int_up": -3e-6}, {"ci": float("nan")}, {"rp": float("inf")},
    {"n": 12.5}, {"cp": "1.3p"}, {"overlap": -1e-12}, {"divider_delay": 19.9e-9}, {"f_ref": 0.0},
    {"n": True},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ValueError):
        parameters(**changes)


@pytest.mark.parametrize("n", [1, 11, 17, 40])
def test_divide_ratio_outside_the_divider_fails(n):
    with pytest.raises(ValueError, match=f"n: {n} is not a whole divide ratio from 12 to 16"):
        parameters(n=n)


def test_divide_ratios_of_the_divider_pass():
    assert [parameters(n=n).n for n in (12, 13, 14, 15, 16)] == [12, 13, 14, 15, 16]
    assert type(parameters(n=12.0).n) is int


@pytest.mark.parametrize("name, value, text", [
    ("f_ref", 5e6, "from 1e+07 to 2e+08 Hz"), ("f_ref", 400e6, "from 1e+07 to 2e+08 Hz"),
    ("f_ref", -50e6, "from 1e+07 to 2e+08 Hz"), ("kvi", -20e9, "from -1e+10 to -1e+06 Hz/V"),
    ("kvp", -0.5e6, "from -1e+10 to -1e+06 Hz/V"), ("kvp", 352e6, "negative"),
    ("i_int_up", 0.0, "above 0 to 0.01 A"), ("i_int_dn", -3.3e-6, "above 0 to 0.01 A"),
    ("i_prop_up", 0.0, "above 0 to 0.01 A"), ("i_prop_dn", 20e-3, "above 0 to 0.01 A"),
    ("ci", 0.0, "from 1e-16 to 1e-06 F"), ("ci", 1.0, "from 1e-16 to 1e-06 F"),
    ("cp", -1.3e-12, "from 1e-16 to 1e-06 F"), ("rp", 0.0, "from 1 to 1e+07 ohm"),
    ("rp", 100e6, "from 1 to 1e+07 ohm"), ("r_vref", -1.0, "from 0 to 1e+06 ohm"),
    ("overlap", 12e-9, "from 0 to 1e-08 s"), ("divider_delay", -1e-12, "from 0 to 1e-08 s"),
])
def test_parameter_outside_its_range_fails(name, value, text):
    with pytest.raises(ValueError, match=f"{name}: .*{re.escape(text)}"):
        parameters(**{name: value})


def test_range_ends_pass():
    parameters(f_ref=10e6)
    parameters(f_ref=200e6)
    parameters(kvi=-10e9, kvp=-1e6)
    parameters(i_int_up=1e-15, i_prop_dn=10e-3)
    parameters(ci=1e-6, cp=0.1e-15, rp=1.0, r_vref=0.0, overlap=0.0, divider_delay=0.0)


def test_missing_or_unknown_field_fails():
    values = parameters().to_dict()
    assert LoopParameters.from_dict(values) == parameters()
    missing = dict(values)
    del missing["r_vref"]
    with pytest.raises(ValueError, match="r_vref"):
        LoopParameters.from_dict(missing)
    with pytest.raises(ValueError, match="rz"):
        LoopParameters.from_dict(dict(values, rz=1.0))


def test_bad_requests_fail():
    p = parameters()
    with pytest.raises(ValueError):
        model.phase_step(p, 1e-9, 0)
    with pytest.raises(ValueError):
        model.phase_step(p, float("nan"), 10)
    with pytest.raises(ValueError, match="cycle slip"):
        model.phase_step(p, 19e-9, 10)
    with pytest.raises(ValueError):
        model.transfers(p, np.array([1e3, -1e3]))
    with pytest.raises(ValueError):
        model.transfers(p, np.array([]))


def test_acquire_tau_of_second_order_loop():
    natural = 2 * np.pi * 20e3
    for damping in (1.5, 3.0):
        slowest = natural * (damping - math.sqrt(damping ** 2 - 1))
        assert model.acquire_tau(second_order(natural, damping)) == pytest.approx(1 / slowest, rel=0.01)


def test_acquire_tau_matches_step_decay():
    p = parameters()
    errors = model.phase_step(p, 1e-15, 501)
    fitted = -200 / F_REF / math.log(errors[500] / errors[300])
    assert fitted == pytest.approx(model.acquire_tau(p), rel=0.01)


def test_unstable_loop_fails():
    p = parameters(i_prop_up=2e-3, i_prop_dn=2e-3, cp=1e-14)
    with pytest.raises(ValueError, match="does not settle"):
        model.acquire_tau(p)


def test_band_search_picks_the_nearer_band():
    middle = np.array([560, 620, 680, 740, 800, 860]) * 1e6
    assert model.search_band(middle, 790e6) == 4
    assert model.search_band(middle, 775e6) == 4
    assert model.search_band(middle, 765e6) == 3
    assert model.search_band(middle, 500e6) == 0
    assert model.search_band(middle, 900e6) == 5
    with pytest.raises(ValueError):
        model.search_band(middle[::-1], 790e6)
    with pytest.raises(ValueError):
        model.search_band([560e6, float("nan")], 790e6)


def test_lock_vint_on_a_known_quadratic():
    window = np.array([0.3, 0.475, 0.65])
    curve = 900e6 - 400e6 * (window - 0.3) - 300e6 * (window - 0.3) ** 2
    target = 900e6 - 400e6 * 0.1 - 300e6 * 0.01
    assert model.lock_vint(window, curve, target) == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(ValueError, match="outside"):
        model.lock_vint(window, curve, 950e6)
    with pytest.raises(ValueError, match="fall"):
        model.lock_vint(window, curve[::-1], target)
    with pytest.raises(ValueError):
        model.lock_vint(window[:2], curve[:2], target)


def test_trim_law():
    curve = np.array([823.6e6, 767.6e6, 700.9e6])
    assert model.trim_code(curve, 16, 50e6, 2000) == (39, 51)
    # the prescaler's count does not scale with n, the law does
    assert model.trim_code(curve, 12, 50e6, 2000) == (39, 38)
    assert model.trim_code(curve, 16, 50e6, 2000, cycles=256, prescale=16) == (39, 51)
    assert model.trim_code(curve, 16, 50e6, 9000) == (39, 63)
    assert model.trim_code(curve, 16, 50e6, 10) == (39, 1)
    with pytest.raises(ValueError):
        model.trim_code(curve[::-1], 16, 50e6, 2000)


def test_pulse_widths_and_a_swapped_edge():
    t = np.arange(0, 100e-9, 1e-12)
    period, width = 20e-9, 0.6e-9
    phase = (t - 5e-9) % period
    v = np.where((t > 5e-9) & (phase < width), 1.8, 0.0)
    v = np.convolve(v, np.ones(20) / 20, mode="same")
    assert np.allclose(model.pulse_widths(t, v, 0.9), width, atol=2e-12)
    inverted = model.pulse_widths(t, 1.8 - v, 0.9)
    assert np.allclose(inverted, period - width, atol=2e-12)
    with pytest.raises(ValueError):
        model.pulse_widths(t, np.zeros_like(t), 0.9)


def test_edge_delays():
    cause = np.arange(10) * 1.25e-9
    effect = cause[[3, 7]] + 0.4e-9
    assert np.allclose(model.edge_delays(cause, effect), 0.4e-9)
    with pytest.raises(ValueError, match="before"):
        model.edge_delays(cause + 1e-9, np.array([0.5e-9]))


def test_settle_time_takes_the_slower_row_in_either_order():
    t = np.linspace(0, 100e-6, 20001)
    start = 1e-6
    fast = 10e-6 * (1 + np.exp(-np.maximum(t - start, 0) / 2e-6))
    slow = 3e-6 * (1 - 0.5 * np.exp(-np.maximum(t - start, 0) / 5e-6))
    expected = 5e-6 * math.log(0.5 / 0.01)
    assert model.settle_time(t, [fast, slow], start, 0.01) == pytest.approx(expected, rel=2e-3)
    assert model.settle_time(t, [slow, fast], start, 0.01) == pytest.approx(expected, rel=2e-3)
    moving = 3e-6 * (1 - 0.5 * np.exp(-t / 50e-6))
    with pytest.raises(ValueError, match="still moving"):
        model.settle_time(t, [fast, moving], start, 0.01)
    with pytest.raises(ValueError):
        model.settle_time(t, [fast[:-1]], start, 0.01)


def test_time_constant_of_both_directions():
    t = np.linspace(0, 3e-6, 30001)
    start = 20e-9
    for initial, final in ((0.65, 0.30), (0.30, 0.65)):
        v = final + (initial - final) * np.exp(-np.maximum(t - start, 0) / 150e-9)
        assert model.time_constant(t, v, start) == pytest.approx(150e-9, rel=1e-3)
    with pytest.raises(ValueError):
        model.time_constant(t, np.full_like(t, 0.3), start)


def test_band_slope_of_a_known_quadratic():
    window = np.array([0.3, 0.475, 0.65])
    curve = 900e6 - 400e6 * (window - 0.3) - 300e6 * (window - 0.3) ** 2
    assert model.band_slope(window, curve, 0.4) == pytest.approx(-400e6 - 2 * 300e6 * 0.1, rel=1e-9)
    assert model.band_slope(window, curve[::-1], 0.4) > 0
    with pytest.raises(ValueError):
        model.band_slope(window, [900e6, float("nan"), 700e6], 0.4)


def bench():
    import importlib.util
    path = os.path.join(ROOT, "benches", "model.py")
    specification = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_pump_records_are_named_by_the_pfd_output():
    # the pump's dn input (column pd, sinking) is driven by the pfd's up output
    module = bench()
    found = module.read_pumps(CASES, [36])
    currents = module.pump_currents(found, 36, 0.4, 0.475)
    assert currents["i_prop_up"] == pytest.approx(27.0e-6 + 1e-6 * 0.175, rel=1e-6)
    assert currents["i_prop_dn"] == pytest.approx(26.6e-6, rel=1e-6)
    assert currents["i_int_up"] == pytest.approx(3.62e-6, rel=1e-6)
    assert currents["i_int_dn"] == pytest.approx(3.61e-6, rel=1e-6)
    share = 200 * (3.62e-6 - 3.60e-6) / (3.62e-6 + 3.60e-6)
    assert module.integral_mismatch(found, 36, 1.8) == pytest.approx(share, rel=1e-3)


def test_pump_record_with_a_negative_current_fails():
    module = bench()
    with pytest.raises(module.BenchError, match="not positive"):
        module.read_pumps(CASES, [37])
    with pytest.raises(Exception):
        module.read_pumps(CASES, [38])


def test_frequency_step_settles_back_to_the_offset():
    # vint above its lock value puts the ring low, so the error grows before the integral path
    # brings vint back and the error returns to zero
    p = parameters()
    raised = 5e-3
    errors = model.step_response(p, 0.0, raised, 400)
    assert errors[0] == 0.0
    assert errors[1] > 0
    # first cycle: the ring runs kvi * raised low for one reference period, less the divider delay's share
    assert errors[1] == pytest.approx(-p.kvi * raised / (N * F_REF) / F_REF, rel=0.05)
    assert abs(errors[-1]) < 1e-3 * np.max(np.abs(errors))
    assert np.array_equal(model.step_response(p, 3e-10, 0.0, 30), model.phase_step(p, 3e-10, 30))


def test_frequency_step_without_integral_path_holds_an_error():
    # with no integral current only the proportional path answers, and it holds the error at which
    # its mean correction cancels the ring's offset
    p = parameters(i_int_up=1e-15, i_int_dn=1e-15, overlap=0.0)
    raised = 2e-3
    errors = model.step_response(p, 0.0, raised, 300)
    a, b = model._gains(p)
    drift = -p.kvi * raised / (N * F_REF) / F_REF
    assert errors[-1] == pytest.approx(drift / b, rel=0.02)


def test_agreement_is_a_share_of_the_largest_measured_error():
    measured = np.array([100.0, 200.0, -300.0, 50.0]) * PS
    assert model.agreement(measured, measured) == 0.0
    assert model.agreement(measured, measured + np.array([0, 30, 0, -60]) * PS) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        model.agreement(measured, measured[:3])
    with pytest.raises(ValueError):
        model.agreement(np.zeros(4), measured)


def recorded_step():
    with open(os.path.join(CASES, "loop_step_tt.json")) as handle:
        case = json.load(handle)
    return case, LoopParameters.from_dict(case["parameters"]), np.array(case["transistor_errors_s"])


def perturbed(p, change):
    values = p.to_dict()
    if change == "no integral path":
        values.update(i_int_up=1e-6 * p.i_int_up, i_int_dn=1e-6 * p.i_int_dn)
    else:
        name, factor = change
        values[name] *= factor
    return LoopParameters(**values)


def recorded_agreement(p, case, errors):
    sequence = model.step_response(p, errors[0], case["vint_raised_v"], errors.size)
    return model.agreement(errors, sequence)


def test_recorded_step_run_passes_the_nominal_model():
    case, p, errors = recorded_step()
    assert errors.size == case["cycles"] >= 20
    share = recorded_agreement(p, case, errors)
    assert share == pytest.approx(case["model_err_pct"], abs=0.01)
    assert share < 20


@pytest.mark.parametrize("change", ["no integral path", ("kvi", 0.5), ("kvi", 2.0), ("kvp", 0.75), ("kvp", 1.25)])
def test_recorded_step_run_fails_a_wrong_model(change):
    case, p, errors = recorded_step()
    assert recorded_agreement(perturbed(p, change), case, errors) > 20


def test_pulse_charge_between_measured_codes_follows_the_ratio():
    module = bench()
    v = np.linspace(0.2, 1.0, 9)
    found = {code: (v, *(np.full(v.size, code * scale * 1e-6) for scale in (1.0, 1.1, 0.2, 0.2)))
             for code in (20, 25, 30)}
    operating = {12: (3, 0.5, 20), 13: (3, 0.45, 25), 14: (4, 0.5, 30)}
    up_20, dn_20 = 0.9 * 20e-6, 0.7 * 22e-6
    up_30, dn_30 = 0.8 * 30e-6, 0.6 * 33e-6
    for measured in ({12: (up_20, dn_20), 14: (up_30, dn_30)}, {14: (up_30, dn_30), 12: (up_20, dn_20)}):
        pulses = module.pulse_charges(operating, measured, found, 1.8)
        assert pulses[12] == (up_20, dn_20)
        assert pulses[14] == (up_30, dn_30)
        assert pulses[13][0] == pytest.approx(0.85 * 25e-6, rel=1e-9)
        assert pulses[13][1] == pytest.approx(0.65 * 27.5e-6, rel=1e-9)
    with pytest.raises(KeyError):
        module.pulse_charges({**operating, 15: (5, 0.5, 33)}, {12: (up_20, dn_20)}, found, 1.8)
