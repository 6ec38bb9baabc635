import numpy as np
import pytest

from nutclk import measure
from nutclk.measure import (SPUR_FLOOR_DBC, average_power, edge_times, frequency, lock_error,
                            phase_errors, spur_dbc, worst)

PS = 1e-12


def sine(delay=0.37e-9, f=100e6):
    t = np.arange(0, 50e-9, 5e-12)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * f * (t - delay))


def square(delay=0.2e-9, period=1.25e-9, ramp=50e-12, cycles=8):
    corners, levels = [0.0], [0.0]
    for cycle in range(cycles):
        start = delay + cycle * period
        corners += [start, start + ramp, start + period / 2, start + period / 2 + ramp]
        levels += [0.0, 1.8, 1.8, 0.0]
    t = np.arange(0, delay + cycles * period, 7e-12)
    return t, np.interp(t, corners, levels)


def test_sine_edges_and_frequency():
    t, v = sine()
    rising, falling = edge_times(t, v, 0.9), edge_times(t, v, 0.9, rising=False)
    assert np.allclose(rising, 0.37e-9 + np.arange(5) * 10e-9, atol=0.1 * PS, rtol=0)
    assert np.allclose(falling, 5.37e-9 + np.arange(5) * 10e-9, atol=0.1 * PS, rtol=0)
    assert frequency(rising) == pytest.approx(100e6, rel=1e-3)


def test_square_edges_at_half_swing():
    t, v = square()
    period = 1.25e-9
    rising, falling = edge_times(t, v, 0.9), edge_times(t, v, 0.9, rising=False)
    assert np.allclose(rising, 0.225e-9 + np.arange(8) * period, atol=1e-3 * PS, rtol=0)
    assert np.allclose(falling, 0.85e-9 + np.arange(8) * period, atol=1e-3 * PS, rtol=0)
    assert frequency(falling) == pytest.approx(800e6, rel=1e-3)


def test_first_sample_and_touch_are_no_edges():
    t = np.arange(7) * 1e-9
    assert np.allclose(edge_times(t, [0.9, 1.8, 0, 0.9, 0, 0, 1.8], 0.9), [5.5e-9])


def test_phase_error_sign():
    ref = 1e-6 + np.arange(10) * 20e-9
    for shift in (30 * PS, -30 * PS):
        time, error = phase_errors(ref, ref + shift)
        assert np.array_equal(time, ref)
        assert np.allclose(error, shift, atol=1e-3 * PS, rtol=0)


def test_missing_divider_edge_raises():
    ref = np.arange(10) * 20e-9
    with pytest.raises(ValueError, match="no divider edge"):
        phase_errors(ref, np.delete(ref + 30 * PS, 4))


def test_lock_error_picks_worst_of_last():
    ref = np.arange(10) * 20e-9
    for tail in ([10 * PS, -40 * PS], [-40 * PS, 10 * PS]):
        offsets = np.zeros(10)
        offsets[0] = 100 * PS
        offsets[-2:] = tail
        assert lock_error(ref, ref + offsets, 5) == pytest.approx(40 * PS, abs=1e-3 * PS)
    with pytest.raises(ValueError):
        lock_error(ref, ref, 11)


def clock(peak, count=803, phase=0.0, f_clk=800e6, f_mod=50e6):
    ideal = 3.1e-6 + np.arange(count) / f_clk
    return ideal + peak * np.sin(2 * np.pi * f_mod * ideal + phase)


def test_spur_of_known_modulation():
    expected = 20 * np.log10(2 * np.pi * 800e6 * 1 * PS / 2)
    assert expected == pytest.approx(-51.99, abs=0.01)
    for phase in (0.0, 1.0, np.pi / 2):
        assert spur_dbc(clock(1 * PS, phase=phase), 50e6) == pytest.approx(expected, abs=0.2)
    doubled = spur_dbc(clock(2 * PS), 50e6) - spur_dbc(clock(1 * PS), 50e6)
    assert doubled == pytest.approx(6.02, abs=0.05)


def test_spur_of_clean_clock_is_floor():
    assert spur_dbc(clock(0.0), 50e6) == SPUR_FLOOR_DBC < -120


def test_spur_needs_four_reference_periods():
    assert spur_dbc(clock(1 * PS, count=64, phase=np.pi / 2), 50e6) == pytest.approx(-51.99, abs=0.2)
    with pytest.raises(ValueError, match="at least 4"):
        spur_dbc(clock(1 * PS, count=60), 50e6)


def test_average_power_constant_and_pulsed():
    t = np.linspace(0, 10e-9, 101)
    assert average_power(t, np.full(t.size, -2e-3), 1.8, 1e-9, 9e-9) == pytest.approx(3.6e-3, rel=1e-9)
    t = np.array([0, 1.0, 1.001, 2.0, 2.001, 3.0]) * 1e-9
    current = np.array([0, 0, -10e-3, -10e-3, 0, 0])
    assert average_power(t, current, 1.8, 0.5e-9, 2.5e-9) == pytest.approx(9e-3, rel=1e-9)
    assert average_power(t, 0 * current, 1.8, 0.5e-9, 2.5e-9) == 0


def test_average_power_rejects_wrong_sign_and_window():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="negative"):
        average_power(t, np.full(t.size, 2e-3), 1.8, 1e-9, 9e-9)
    with pytest.raises(ValueError, match="window"):
        average_power(t, np.full(t.size, -2e-3), 1.8, 1e-9, 11e-9)


def test_worst():
    assert worst([3, -7, 5]) == -7
    assert worst([3, -7, 5], key=lambda value: value) == 5
    with pytest.raises(ValueError):
        worst([])


@pytest.mark.parametrize("t, v, reason", [
    ([0, 1, 2, 3, 4], [0, 1, np.nan, 0, 1], "not finite"),
    ([0, 2, 1, 3], [0, 1, 0, 1], "increasing"),
    ([], [], "non-empty"),
    ([0, 1, 2, 3], [0.5, 0.5, 0.5, 0.5], "never crosses"),
    ([0, 1, 2], [0, 1, 0, 1], "differ in length"),
])
def test_garbled_waveforms_raise(t, v, reason):
    with pytest.raises(ValueError, match=reason):
        edge_times(t, v, 0.9)


def test_garbled_edges_raise():
    with pytest.raises(ValueError):
        frequency([1e-9])
    with pytest.raises(ValueError):
        phase_errors([0, 1e-9, np.inf], [0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        lock_error([0, 2e-9, 1e-9], [0, 1e-9, 2e-9], 2)
    with pytest.raises(ValueError, match="aliases"):
        spur_dbc(np.arange(20) * 20e-9, 50e6)


def test_band_overlap_known_and_worst_in_both_orders():
    # spans of 100 MHz; overlaps of 30 and 60 MHz
    first = [[600e6, 700e6], [670e6, 770e6], [710e6, 810e6]]
    assert measure.band_overlap(first) == pytest.approx(30.0)
    second = [[600e6, 700e6], [640e6, 740e6], [710e6, 810e6]]
    assert measure.band_overlap(second) == pytest.approx(30.0)


def test_band_overlap_gap_is_negative():
    assert measure.band_overlap([[600e6, 700e6], [720e6, 820e6]]) == pytest.approx(-20.0)


def test_band_overlap_garbled():
    with pytest.raises(ValueError):
        measure.band_overlap([[600e6, 700e6]])
    with pytest.raises(ValueError):
        measure.band_overlap([[600e6, 600e6], [650e6, 700e6]])
    with pytest.raises(ValueError):
        measure.band_overlap([[600e6, np.nan], [650e6, 700e6]])


def test_load_regions_known_points():
    # pfet as ngspice reports it: vgs, vds and vth negative
    vgs = np.array([-1.3, -1.3, -0.3])
    vds = np.array([-0.2, -0.9, -0.5])
    vth = np.array([-0.5, -0.5, -0.5])
    regions, margin = measure.load_regions(vgs, vds, vth)
    assert list(regions) == [0, 1, 2]
    # overdrive 0.8, 0.8, -0.2 less source-drain 0.2, 0.9, 0.5
    assert margin == pytest.approx(-0.7)


def test_load_regions_margin_sign():
    regions, margin = measure.load_regions([-1.2, -1.2], [-0.3, -0.1], [-0.5, -0.5])
    assert list(regions) == [0, 0]
    assert margin == pytest.approx(0.4)


def test_load_regions_garbled():
    with pytest.raises(ValueError):
        measure.load_regions([-1.2, -1.2], [-0.3], [-0.5, -0.5])
    with pytest.raises(ValueError):
        measure.load_regions([], [], [])


def test_counts_between_known():
    ring = 0.3e-9 + np.arange(80) * 1.25e-9
    marks = 1e-9 + np.arange(5) * 20e-9
    assert list(measure.counts_between(ring, marks)) == [16, 16, 16, 16]
    marks[2] += 1.25e-9
    assert list(measure.counts_between(ring, marks)) == [16, 17, 15, 16]


def test_counts_between_edge_on_mark_counts_forward():
    ring = np.arange(40) * 1.0
    assert list(measure.counts_between(ring, [2.0, 18.0, 34.0])) == [16, 16]


def test_counts_between_garbled():
    ring = np.arange(40) * 1.0
    with pytest.raises(ValueError):
        measure.counts_between(ring, [2.0])
    with pytest.raises(ValueError):
        measure.counts_between(ring, [18.0, 2.0])
    with pytest.raises(ValueError):
        measure.counts_between(ring, [2.0, 50.0])
    with pytest.raises(ValueError):
        measure.counts_between(ring[::-1], [2.0, 18.0])


def test_window_means_known():
    t = np.linspace(0, 10e-9, 1001)
    ramp = 1e8 * t
    means = measure.window_means(t, ramp, [1e-9, 4e-9], [3e-9, 8e-9])
    assert np.allclose(means, [0.2, 0.6], rtol=1e-9)
    ripple = 0.5 + 0.1 * np.sin(2 * np.pi * 1.25e9 * t)
    assert measure.window_means(t, ripple, [0.8e-9], [5.6e-9])[0] == pytest.approx(0.5, abs=1e-4)


def test_window_means_garbled():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="not inside"):
        measure.window_means(t, t, [9e-9], [11e-9])
    with pytest.raises(ValueError, match="not inside"):
        measure.window_means(t, t, [5e-9], [4e-9])
    with pytest.raises(ValueError, match="starts"):
        measure.window_means(t, t, [1e-9, 2e-9], [3e-9])


@pytest.mark.parametrize("slope", [0.5e-6, -0.8e-6])
def test_zero_charge_error_known(slope):
    errors = np.array([-90, -60, -30, -10, 10, 30, 60, 90]) * PS
    for offset in (-16 * PS, 42 * PS):
        # unequal slopes on the two sides of zero error, as the up and dn pumps give
        charges = slope * np.where(errors < 0, 1.0, 1.3) * (errors - offset)
        assert measure.zero_charge_error(errors, charges) == pytest.approx(offset, abs=1e-3 * PS)
        assert measure.zero_charge_error(errors[::-1], charges[::-1]) == pytest.approx(offset, abs=1e-3 * PS)
        shuffled = [4, 0, 6, 2, 7, 1, 5, 3]
        assert measure.zero_charge_error(errors[shuffled], charges[shuffled]) == pytest.approx(offset, abs=1e-3 * PS)


def test_zero_charge_error_garbled():
    errors = np.array([-60, -30, 0, 30]) * PS
    with pytest.raises(ValueError, match="charges"):
        measure.zero_charge_error(errors, [1, 2, 3])
    with pytest.raises(ValueError, match="one sign"):
        measure.zero_charge_error(errors, [1, 2, 3, 4])
    with pytest.raises(ValueError, match="more than once"):
        measure.zero_charge_error(errors, [1, -1, 1, -1])
    with pytest.raises(ValueError, match="same phase error"):
        measure.zero_charge_error([0, 0, 30 * PS], [1, -1, -2])
    with pytest.raises(ValueError, match="not finite"):
        measure.zero_charge_error(errors, [1, np.nan, -3, -4])


def test_step_agreement_known_and_worst_in_both_orders():
    model = np.array([500, 400, 250, 100, -20]) * PS
    for first, second in ((30, -60), (-60, 30)):
        errors = model.copy()
        errors[1] += first * PS
        errors[3] += second * PS
        assert measure.step_agreement(errors, model, 500 * PS) == pytest.approx(12.0)
        assert measure.step_agreement(model, errors, -500 * PS) == pytest.approx(12.0)


def test_step_agreement_garbled():
    model = np.array([500, 400, 250]) * PS
    with pytest.raises(ValueError, match="cycles"):
        measure.step_agreement(model[:2], model, 500 * PS)
    with pytest.raises(ValueError, match="zero"):
        measure.step_agreement(model, model, 0.0)
    with pytest.raises(ValueError, match="not finite"):
        measure.step_agreement([500 * PS, np.nan, 1 * PS], model, 500 * PS)


def test_saturation_margin_known_and_both_orders():
    # vdsat 0.4 against source-drain 0.15 and 0.35: the smaller room, 0.05, in either order
    assert measure.saturation_margin([-0.15, -0.35], [-0.4, -0.4]) == pytest.approx(0.05)
    assert measure.saturation_margin([-0.35, -0.15], [-0.4, -0.4]) == pytest.approx(0.05)
    assert measure.saturation_margin([0.5], [0.4]) == pytest.approx(-0.1)


def test_saturation_margin_garbled():
    with pytest.raises(ValueError):
        measure.saturation_margin([0.1, 0.2], [0.4])
    with pytest.raises(ValueError):
        measure.saturation_margin([], [])


def test_window_edges_known_and_swapped_sides():
    offsets = np.arange(-300, 301, 10) * PS
    inside = (offsets > -125 * PS) & (offsets < 205 * PS)
    early, late = measure.window_edges(offsets, inside)
    assert early == pytest.approx(125 * PS, abs=0.01 * PS)
    assert late == pytest.approx(205 * PS, abs=0.01 * PS)
    # the mirror image swaps the two edges, and the order of the trials does not matter
    early, late = measure.window_edges(-offsets, inside)
    assert (early, late) == pytest.approx((205 * PS, 125 * PS), abs=0.01 * PS)


def test_window_edges_takes_the_run_through_zero():
    offsets = np.arange(-500, 501, 50) * PS
    inside = np.abs(offsets) < 120 * PS
    inside[offsets == -450 * PS] = True
    assert measure.window_edges(offsets, inside) == pytest.approx((125 * PS, 125 * PS), abs=0.01 * PS)


def test_window_edges_garbled():
    offsets = np.arange(-300, 301, 100) * PS
    with pytest.raises(ValueError):
        measure.window_edges(offsets, np.ones(offsets.size, dtype=bool))
    with pytest.raises(ValueError):
        measure.window_edges(offsets, np.abs(offsets) > 50 * PS)
    with pytest.raises(ValueError):
        measure.window_edges(offsets, np.ones(offsets.size - 1, dtype=bool))
    with pytest.raises(ValueError):
        measure.window_edges(np.arange(0, 301, 100) * PS, np.array([True, True, False, False]))
    with pytest.raises(ValueError):
        measure.window_edges([-1e-10, np.nan, 1e-10], np.array([False, True, False]))


def test_full_swing_cycles_of_square_and_sine():
    t, v = square(cycles=8)
    assert measure.full_swing_cycles(t, v, 0.9, 0.18, 1.62) == 7
    t, v = sine()
    assert measure.full_swing_cycles(t, v, 0.9, 0.18, 1.62) == 4


def test_full_swing_cycles_small_or_offset_swing_counts_nothing():
    t, v = sine()
    small = 0.9 + 0.1 * (v - 0.9)
    assert measure.full_swing_cycles(t, small, 0.9, 0.18, 1.62) == 0
    high = 1.6 + 0.2 * np.sin(2 * np.pi * 100e6 * t)
    assert measure.full_swing_cycles(t, high, 0.9, 0.18, 1.62) == 0
    assert measure.full_swing_cycles(t, high, 1.6, 0.18, 1.7) == 0


def test_full_swing_cycles_one_short_pulse_missed():
    t, v = square(cycles=8)
    # one cycle's high level stops at 1.0 V: a pulse that crosses mid-supply but not 90%
    cycle = (t > 0.2e-9 + 3 * 1.25e-9) & (t < 0.2e-9 + 3.5 * 1.25e-9 + 50e-12)
    v[cycle] = np.minimum(v[cycle], 1.0)
    assert measure.full_swing_cycles(t, v, 0.9, 0.18, 1.62) == 6


def test_full_swing_cycles_garbled():
    t, v = sine()
    with pytest.raises(ValueError):
        measure.full_swing_cycles(t, v, 0.9, 1.62, 0.18)
    with pytest.raises(ValueError):
        measure.full_swing_cycles(t[:5], v, 0.9, 0.18, 1.62)
