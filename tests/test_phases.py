import numpy as np
import pytest

from nutclk.measure import duty_cycle, phase_spacings, settled_spacings, spacing_errors, worst

PS = 1e-12
PERIOD = 1.25e-9


def trains(offsets, period=PERIOD, cycles=5, start=0.3e-9):
    """Rising edges of eight phases: clk k at start + offsets[k] + j period."""
    return [start + offset + np.arange(cycles) * period for offset in offsets]


def even(period=PERIOD):
    return [k * period / 8 for k in range(8)]


def test_even_phases_have_no_error():
    spacings = phase_spacings(trains(even()))
    assert np.allclose(spacings, PERIOD / 8, atol=1e-4 * PS, rtol=0)
    assert np.allclose(spacing_errors(spacings, PERIOD), 0, atol=1e-4 * PS)


def test_one_late_phase_moves_two_spacings():
    offsets = even()
    offsets[3] += 7 * PS
    errors = spacing_errors(phase_spacings(trains(offsets)), PERIOD)
    expected = np.zeros(8)
    expected[2], expected[3] = 7 * PS, -7 * PS
    assert np.allclose(errors, expected, atol=1e-4 * PS, rtol=0)


def test_last_spacing_wraps_to_next_cycle():
    offsets = even()
    offsets[7] -= 5 * PS
    errors = spacing_errors(phase_spacings(trains(offsets)), PERIOD)
    assert errors[7] == pytest.approx(5 * PS, abs=1e-4 * PS)
    assert errors[6] == pytest.approx(-5 * PS, abs=1e-4 * PS)


def test_worst_picks_largest_in_either_order():
    for late, early in ((2, 5), (5, 2)):
        offsets = even()
        offsets[late] += 9 * PS
        offsets[early] -= 4 * PS
        errors = spacing_errors(phase_spacings(trains(offsets)), PERIOD)
        pick = worst(range(8), key=lambda k: abs(errors[k]))
        assert pick in (late - 1, late)
        assert abs(errors[pick]) == pytest.approx(9 * PS, abs=1e-4 * PS)
        assert np.max(np.abs(errors)) == pytest.approx(9 * PS, abs=1e-4 * PS)


def test_slow_ring_is_scaled_to_the_locked_period():
    period = 1.30e-9
    offsets = even(period)
    offsets[1] += 10 * PS
    spacings = phase_spacings(trains(offsets, period=period))
    assert np.sum(spacings) == pytest.approx(period, abs=1e-4 * PS)
    errors = spacing_errors(spacings, PERIOD)
    assert errors[0] == pytest.approx(10 * PS * PERIOD / period, abs=1e-4 * PS)
    assert errors[1] == pytest.approx(-10 * PS * PERIOD / period, abs=1e-4 * PS)


def test_swapped_phases_give_negative_spacing():
    offsets = even()
    offsets[4], offsets[5] = offsets[5], offsets[4]
    errors = spacing_errors(phase_spacings(trains(offsets)), PERIOD)
    assert errors[4] == pytest.approx(-2 * PERIOD / 8, abs=1e-4 * PS)
    assert np.max(np.abs(errors)) == pytest.approx(2 * PERIOD / 8, abs=1e-4 * PS)


def test_misaligned_start_of_other_phases_is_ignored():
    edges = trains(even())
    edges[6] = np.concatenate(([edges[6][0] - PERIOD], edges[6]))
    assert np.allclose(phase_spacings(edges), PERIOD / 8, atol=1e-4 * PS, rtol=0)


def test_missing_edge_fails():
    edges = trains(even())
    edges[3] = np.delete(edges[3], 2)
    with pytest.raises(ValueError, match="clk3 rises 0 times"):
        phase_spacings(edges)


def test_double_edge_fails():
    edges = trains(even())
    edges[5] = np.sort(np.append(edges[5], edges[5][1] + 10 * PS))
    with pytest.raises(ValueError, match="clk5 rises 2 times"):
        phase_spacings(edges)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        phase_spacings([np.array([1e-9])] + trains(even())[1:])
    with pytest.raises(ValueError):
        phase_spacings(trains(even())[:1])
    garbled = trains(even())
    garbled[2] = garbled[2][::-1]
    with pytest.raises(ValueError):
        phase_spacings(garbled)
    with pytest.raises(ValueError):
        spacing_errors([np.nan] * 8, PERIOD)
    with pytest.raises(ValueError):
        spacing_errors(np.full(8, -1e-10), PERIOD)


def test_duty_cycle_known_answer():
    rising = np.array([0.0, 1.0, 2.0]) * 1.25e-9
    falling = np.array([0.5, 1.6]) * 1.25e-9
    assert duty_cycle(rising, falling) == pytest.approx(0.55)
    assert duty_cycle(rising, falling - 0.25e-9) == pytest.approx(0.35)


@pytest.mark.parametrize("falling", [[0.5e-9], [0.3e-9, 0.6e-9, 1.8e-9], [float("nan"), 1.8e-9]])
def test_duty_cycle_needs_one_fall_a_cycle(falling):
    with pytest.raises(ValueError):
        duty_cycle(np.array([0.0, 1.25e-9, 2.5e-9]), np.array(falling))


def drifting(offsets, drift, tau, cycles=24, period=PERIOD, start=0.3e-9):
    """Eight phases with clk3 late by drift exp(-t/tau) besides its fixed offset."""
    edges = [start + offset + np.arange(cycles) * period for offset in offsets]
    edges[3] = edges[3] + drift * np.exp(-(edges[3] - start) / tau)
    return edges


def test_settled_window_follows_the_settling():
    offsets = even()
    offsets[3] += 4 * PS
    edges = drifting(offsets, 20 * PS, 3e-9)
    errors, start = settled_spacings(edges, PERIOD, 4, 0.5 * PS)
    # 20 ps exp(-t/3 ns): the change over a 5 ns window first falls under 0.5 ps in the fourth window
    assert start == pytest.approx(0.3e-9 + 12 * PERIOD, abs=1e-4 * PS)
    assert errors[2] == pytest.approx(4 * PS + 20 * PS * np.exp(-13.5 * PERIOD / 3e-9), abs=0.3 * PS)
    assert errors[3] == pytest.approx(-errors[2], abs=1e-3 * PS)


def test_settled_window_of_a_steady_record_is_the_second():
    offsets = even()
    offsets[6] -= 3 * PS
    errors, start = settled_spacings(trains(offsets, cycles=9), PERIOD, 4, 0.5 * PS)
    assert start == pytest.approx(0.3e-9 + 4 * PERIOD, abs=1e-4 * PS)
    assert errors[5] == pytest.approx(-3 * PS, abs=1e-4 * PS)
    assert errors[6] == pytest.approx(3 * PS, abs=1e-4 * PS)


def test_record_that_does_not_settle_fails():
    with pytest.raises(ValueError, match="agree"):
        settled_spacings(drifting(even(), 40 * PS, 30e-9), PERIOD, 4, 0.5 * PS)


def test_record_shorter_than_two_windows_fails():
    with pytest.raises(ValueError, match="two windows"):
        settled_spacings(trains(even(), cycles=8), PERIOD, 4, 0.5 * PS)


def test_garbled_window_input_fails():
    edges = trains(even(), cycles=12)
    edges[2] = edges[2][::-1]
    with pytest.raises(ValueError):
        settled_spacings(edges, PERIOD, 4, 0.5 * PS)
    with pytest.raises(ValueError):
        settled_spacings(trains(even(), cycles=12), PERIOD, 4, float("nan"))
