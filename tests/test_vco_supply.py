import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from vco import F_TARGET, supply_figures  # noqa: E402

MHZ = 1e6
CENTRE = [860 * MHZ, 800 * MHZ, 740 * MHZ]


def test_margin_and_pushing_known_answer():
    ends = {1.71: [850 * MHZ, 790 * MHZ, 730 * MHZ], 1.89: [870 * MHZ, 810 * MHZ, 750 * MHZ]}
    margin, pushing = supply_figures(CENTRE, 1.8, ends)
    assert margin == pytest.approx(50 * MHZ)
    assert pushing == pytest.approx(20 * MHZ / 0.18)


def test_worst_supply_picked_in_both_orders():
    low_worst = {1.71: [810 * MHZ, 760 * MHZ, 700 * MHZ], 1.89: [880 * MHZ, 830 * MHZ, 780 * MHZ]}
    high_worst = {1.89: [840 * MHZ, 790 * MHZ, 795 * MHZ], 1.71: [870 * MHZ, 800 * MHZ, 740 * MHZ]}
    assert supply_figures(CENTRE, 1.8, low_worst)[0] == pytest.approx(10 * MHZ)
    assert supply_figures(CENTRE, 1.8, dict(reversed(list(low_worst.items()))))[0] == pytest.approx(10 * MHZ)
    assert supply_figures(CENTRE, 1.8, high_worst)[0] == pytest.approx(5 * MHZ)
    assert supply_figures(CENTRE, 1.8, dict(reversed(list(high_worst.items()))))[0] == pytest.approx(5 * MHZ)


def test_window_missing_the_target_is_negative():
    ends = {1.89: [940 * MHZ, 880 * MHZ, 820 * MHZ]}
    margin, _ = supply_figures(CENTRE, 1.71, ends)
    assert margin == pytest.approx(-20 * MHZ)
    assert F_TARGET == 800 * MHZ


def test_pushing_sign_and_corner_supply_used():
    falling = {1.89: [850 * MHZ, 791 * MHZ, 730 * MHZ]}
    _, pushing = supply_figures(CENTRE, 1.71, falling)
    assert pushing == pytest.approx(-9 * MHZ / 0.18)
    rising = {1.71: [850 * MHZ, 782 * MHZ, 730 * MHZ]}
    _, pushing = supply_figures(CENTRE, 1.89, rising)
    assert pushing == pytest.approx(18 * MHZ / 0.18)


@pytest.mark.parametrize("ends", [{}, {1.71: [850 * MHZ, None, 730 * MHZ]}, {1.71: [850 * MHZ, 730 * MHZ]}])
def test_missing_or_garbled_window_fails(ends):
    with pytest.raises(ValueError):
        supply_figures(CENTRE, 1.8, ends)
