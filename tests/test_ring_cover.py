import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from ring import cover_margin  # noqa: E402

MHZ = 1e6


def bands(lows, span=40.0):
    """Rows of (vlo, vhi) in Hz for windows [low, low + span] MHz; frequency falls toward vhi."""
    return np.array([[low + span, low] for low in lows]) * MHZ


STEPS = 560.0 + 20.0 * np.arange(16)


def test_covering_table():
    margin, worst, terms = cover_margin(bands(STEPS))
    assert margin == pytest.approx(20 * MHZ)
    assert terms["band 0 under 600 MHz"] == pytest.approx(40 * MHZ)
    assert terms["band 15 over 800 MHz"] == pytest.approx(100 * MHZ)
    assert all(terms[f"bands {b} and {b + 1} overlap"] == pytest.approx(20 * MHZ) for b in range(15))
    assert len(terms) == 17


def test_gap_between_two_bands():
    lows = STEPS.copy()
    lows[8:] += 30.0
    margin, worst, _ = cover_margin(bands(lows))
    assert worst == "bands 7 and 8 overlap"
    assert margin == pytest.approx(-10 * MHZ)


def test_band_0_above_600_mhz():
    margin, worst, _ = cover_margin(bands(STEPS + 50.0))
    assert worst == "band 0 under 600 MHz"
    assert margin == pytest.approx(-10 * MHZ)


def test_band_15_short_of_800_mhz():
    margin, worst, _ = cover_margin(bands(530.0 + 15.0 * np.arange(16), span=30.0))
    assert worst == "band 15 over 800 MHz"
    assert margin == pytest.approx(-15 * MHZ)


@pytest.mark.parametrize("pair", [0, 6, 14])
def test_each_overlap_picked_as_worst(pair):
    lows = STEPS.copy()
    lows[pair + 1:] += 12.0
    margin, worst, terms = cover_margin(bands(lows))
    assert worst == f"bands {pair} and {pair + 1} overlap"
    assert margin == pytest.approx(8 * MHZ)
    assert terms["band 0 under 600 MHz"] == pytest.approx(40 * MHZ)


def test_worst_of_two_in_both_orders():
    first = STEPS.copy()
    first[3:] += 15.0
    first[11:] += 5.0
    second = STEPS.copy()
    second[3:] += 5.0
    second[11:] += 15.0
    assert cover_margin(bands(first))[:2] == (pytest.approx(5 * MHZ), "bands 2 and 3 overlap")
    assert cover_margin(bands(second))[:2] == (pytest.approx(5 * MHZ), "bands 10 and 11 overlap")


def test_ends_worst_in_both_orders():
    low_end = bands(STEPS + 35.0)
    high_end = bands(STEPS - 85.0)
    assert cover_margin(low_end)[:2] == (pytest.approx(5 * MHZ), "band 0 under 600 MHz")
    assert cover_margin(high_end)[:2] == (pytest.approx(15 * MHZ), "band 15 over 800 MHz")


def test_point_order_within_a_band_and_more_points():
    table = bands(STEPS)
    assert cover_margin(table[:, ::-1])[0] == pytest.approx(cover_margin(table)[0])
    three = np.column_stack([table[:, 0], table.mean(axis=1), table[:, 1]])
    assert cover_margin(three)[0] == pytest.approx(20 * MHZ)


def test_swapped_bands_do_not_overlap():
    lows = STEPS.copy()
    lows[5], lows[6] = lows[6] + 30.0, lows[5] - 30.0
    margin, worst, terms = cover_margin(bands(lows))
    assert terms["bands 5 and 6 overlap"] == pytest.approx(-40 * MHZ)
    assert worst == "bands 5 and 6 overlap"


@pytest.mark.parametrize("table", [
    bands(STEPS)[:15],
    bands(STEPS)[:, :1],
    bands(STEPS)[:, 0],
    bands(STEPS).T,
    [],
    [[1.0, 2.0]] * 15 + [[1.0]],
    "table",
    None,
])
def test_wrong_shape_fails(table):
    with pytest.raises(ValueError):
        cover_margin(table)


@pytest.mark.parametrize("value", [np.nan, np.inf, None, 0.0, -600 * MHZ])
def test_garbled_value_fails(value):
    table = bands(STEPS).astype(object)
    table[7, 1] = value
    with pytest.raises(ValueError):
        cover_margin(table.tolist())
