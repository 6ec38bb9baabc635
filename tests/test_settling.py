import numpy as np
import pytest

from nutclk.measure import settling

NS = 1e-9


def ring(periods):
    return np.concatenate(([0.0], np.cumsum(periods)))


def test_clean_step_settles_at_once():
    periods = [1.0 * NS] * 50 + [0.9 * NS] * 200
    edges = ring(periods)
    step = edges[50]
    settle, frequency = settling(edges, step, 150 * NS, edges[-1])
    assert settle == 0.0
    assert frequency == pytest.approx(1 / (0.9 * NS), rel=1e-9)


@pytest.mark.parametrize("start, final", [(1.0, 0.9), (0.9, 1.0)])
def test_exponential_tail_in_both_directions(start, final):
    tau = 20 * NS
    periods, t = [], 0.0
    for _ in range(60):
        periods.append(start * NS)
        t += start * NS
    step = t
    for _ in range(400):
        period = final * NS + (start - final) * NS * np.exp(-(t - step) / tau)
        periods.append(period)
        t += period
    edges = ring(periods)
    settle, frequency = settling(edges, step, edges[-100], edges[-1])
    expected = tau * np.log(abs(start - final) / (0.005 * final))
    assert settle == pytest.approx(expected, abs=1.1 * start * NS)
    assert frequency == pytest.approx(1 / (final * NS), rel=1e-3)


def test_drifting_final_window_fails():
    periods = list(np.linspace(1.0, 0.95, 300) * NS)
    edges = ring(periods)
    with pytest.raises(ValueError, match="drifts"):
        settling(edges, edges[10], edges[200], edges[-1])


def test_too_few_final_periods_fail():
    edges = ring([1.0 * NS] * 20)
    with pytest.raises(ValueError, match="at least 6"):
        settling(edges, edges[5], edges[16], edges[-1])


def test_garbled_edges_fail():
    edges = ring([1.0 * NS] * 20)
    edges[7] = edges[6]
    with pytest.raises(ValueError, match="strictly increasing"):
        settling(edges, edges[2], edges[10], edges[-1])
