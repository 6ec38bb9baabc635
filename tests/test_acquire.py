import math

import numpy as np
import pytest

from nutclk import acquire, model
from nutclk.model import LoopParameters

PS = 1e-12


def parameters(**changes):
    values = dict(f_ref=50e6, n=16, kvi=-352e6, kvp=-352e6, i_int_up=3.3e-6, i_int_dn=3.3e-6,
                  i_prop_up=24.4e-6, i_prop_dn=24.4e-6, ci=11.2e-12, cp=1.3e-12, rp=12e3, r_vref=280,
                  overlap=0.6e-9, divider_delay=1e-9)
    values.update(changes)
    return LoopParameters(**values)


def test_no_frequency_error_is_the_phase_step():
    p = parameters()
    errors = acquire.acquisition(p, 0.0, 500 * PS, 60)
    # matched pumps: no static offset, so the acquisition from lock is the model's phase step
    assert np.allclose(errors, model.phase_step(p, 500 * PS, 60), atol=1e-15)


def test_a_fast_ring_makes_the_divider_lead_and_is_pulled_in():
    p = parameters()
    errors = acquire.acquisition(p, 20e6, 0.0, 600)
    assert errors[1] < 0
    assert np.min(errors) < -1000 * PS
    assert abs(errors[-1]) < 1 * PS
    # the tail decays with the slowest closed-loop pole
    tail = acquire.slow_tail(errors, 1 / p.f_ref, 300, 400)
    assert tail == pytest.approx(model.acquire_tau(p), rel=0.02)


def test_the_error_grows_with_the_frequency_error():
    p = parameters()
    small = acquire.acquisition(p, 5e6, 0.0, 800)
    large = acquire.acquisition(p, 30e6, 0.0, 800)
    assert acquire.settled_edge(large) > acquire.settled_edge(small)


def test_a_cycle_slip_is_refused():
    with pytest.raises(ValueError, match="cycle slip"):
        acquire.acquisition(parameters(), 400e6, 0.0, 50)


def test_settled_edge():
    errors = np.array([300, -120, 60, -51, 40, 10, 5] + [1] * 60) * PS
    assert acquire.settled_edge(errors) == 4
    assert acquire.settled_edge(errors[:40]) is None
    assert acquire.settled_edge(np.full(80, 10 * PS)) == 0
    # an error that ends outside never settles
    assert acquire.settled_edge(np.concatenate([np.zeros(80), [60 * PS]])) is None


def test_an_offset_beyond_the_limit_never_settles():
    # integral up pump 20% weak: the static offset is 120 ps with 0.6 ns of overlap
    p = parameters(i_int_up=2.75e-6)
    assert abs(model.static_offset(p)) > 50 * PS
    assert acquire.settled_edge(acquire.acquisition(p, 0.0, 0.0, 600)) is None


def test_bad_arguments():
    with pytest.raises(ValueError):
        acquire.acquisition(parameters(), math.nan, 0.0, 10)
    with pytest.raises(ValueError):
        acquire.acquisition(parameters(), 0.0, 0.0, 0)
    with pytest.raises(ValueError):
        acquire.settled_edge([])
