import math
import os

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


CHARGE_OFFSETS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "charge_offsets.json")


def test_plane_points_take_the_largest_triangle():
    points = [(25, 0.50), (30, 0.50), (35, 0.40), (40, 0.60), (30, 0.50)]
    chosen, keys = acquire.plane_points(points)
    assert sorted(chosen) == [0, 2, 3]
    assert keys == [0, None, 2, 3, None]


def test_plane_points_keep_three_or_fewer_distinct_points():
    chosen, keys = acquire.plane_points([(20, 0.5), (21, 0.4), (20, 0.5)])
    assert chosen == [0, 1]
    assert keys == [0, 1, 0]


def test_plane_points_refuse_points_on_a_line_and_bad_input():
    with pytest.raises(ValueError, match="one line"):
        acquire.plane_points([(20, 0.40), (22, 0.42), (24, 0.44), (26, 0.46)])
    with pytest.raises(ValueError):
        acquire.plane_points([])
    with pytest.raises(ValueError):
        acquire.plane_points([(20, float("nan"))])


def test_plane_values_known_answer():
    known = [(20, 0.4), (30, 0.4), (20, 0.6)]
    # offset = -10 - 0.2 ps a code - 50 ps a volt, from 20 and 0.4 on
    values = [-10.0, -12.0, -20.0]
    found = acquire.plane_values(known, values, [(25, 0.5), (20, 0.4), (30, 0.6)])
    assert found == pytest.approx([-16.0, -10.0, -22.0])
    # swapped code and vint give another plane
    assert acquire.plane_values(known, values, [(30, 0.6)]) != acquire.plane_values(known, values, [(20, 0.4)])
    with pytest.raises(ValueError, match="no plane"):
        acquire.plane_values(known[:2], values[:2], [(25, 0.5)])
    with pytest.raises(ValueError):
        acquire.plane_values(known, values[:2], [(25, 0.5)])


def test_the_plane_through_three_charge_runs_holds_the_others():
    # the recorded offsets of every lock run at three corners: the plane through the three points
    # that plane_points picks gives each other within 1 ps (0.6 ps at worst, ff_cold)
    import json
    cases = json.load(open(CHARGE_OFFSETS))
    for corner in ("tt", "ss_hot", "ff_cold"):
        rows = cases[corner]
        points = [(code, vint) for code, vint, _ in rows]
        chosen, _ = acquire.plane_points(points)
        assert len(chosen) == 3
        found = acquire.plane_values([points[k] for k in chosen], [rows[k][2] for k in chosen], points)
        assert np.max(np.abs(np.array(found) - [row[2] for row in rows])) < 1.0, corner
