import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from ring import RING, coupling_mismatch, couplings, spice_number  # noqa: E402

FF = 1e-15
CASE = os.path.join(ROOT, "tests", "cases", "ring_couplings.spice")


def case_text():
    with open(CASE) as source:
        return source.read()


def symmetric():
    """Ring wiring with every stage's halves equal, fF: cross 2, straight 0.1, p to n 5, 8 to vdd, 5 to vss."""
    table = {}

    def add(a, b, value):
        table[tuple(sorted((a, b)))] = value * FF

    for stage in range(4):
        in_p, in_n = ("n3", "p3") if stage == 0 else (f"p{stage - 1}", f"n{stage - 1}")
        out_p, out_n = f"p{stage}", f"n{stage}"
        add(in_p, out_n, 2.0)
        add(in_n, out_p, 2.0)
        add(in_p, out_p, 0.1)
        add(in_n, out_n, 0.1)
        add(out_p, out_n, 5.0)
    for node in RING:
        add(node, "vdd", 8.0)
        add(node, "vss", 5.0)
    return table


def test_known_netlist():
    table = couplings(case_text())
    assert table[("n1", "p2")] == pytest.approx(2.25 * FF)
    assert table[("n3", "vss")] == pytest.approx(5 * FF)
    assert ("vdd", "vdd") not in table
    assert table[("n0", "p0")] == pytest.approx(5 * FF)
    worst, name, terms = coupling_mismatch(table)
    assert worst == pytest.approx(0.25 * FF)
    assert name in ("stage 2 cross", "stage 1 total", "stage 2 total")
    assert terms["stage 2 cross"] == pytest.approx(0.25 * FF)
    assert terms["stage 1 total"] == pytest.approx(0.25 * FF)
    assert terms["stage 2 total"] == pytest.approx(0.25 * FF)
    assert terms["stage 0 supplies"] == pytest.approx(0.05 * FF)
    assert terms["stage 0 total"] == pytest.approx(0.05 * FF)
    for stage in range(4):
        assert terms[f"stage {stage} straight"] == pytest.approx(0, abs=1e-6 * FF)
    assert terms["stage 3 total"] == pytest.approx(0, abs=1e-6 * FF)
    assert len(terms) == 16


def test_symmetric_ring_is_zero():
    worst, _, terms = coupling_mismatch(symmetric())
    assert worst == pytest.approx(0, abs=1e-6 * FF)


@pytest.mark.parametrize("pair, term", [(("n0", "p1"), "stage 1 cross"), (("p0", "n1"), "stage 1 cross"),
                                        (("n3", "p0"), "stage 0 straight"), (("p3", "n0"), "stage 0 straight"),
                                        (("n2", "n3"), "stage 3 straight"), (("p2", "p3"), "stage 3 straight")])
def test_unequal_halves_in_both_orders(pair, term):
    table = symmetric()
    table[tuple(sorted(pair))] += 0.3 * FF
    worst, _, terms = coupling_mismatch(table)
    assert worst == pytest.approx(0.3 * FF)
    assert terms[term] == pytest.approx(0.3 * FF)


def test_supply_on_one_half():
    table = symmetric()
    table[("n2", "vdd")] += 0.08 * FF
    worst, name, terms = coupling_mismatch(table)
    assert worst == pytest.approx(0.08 * FF)
    assert terms["stage 2 supplies"] == pytest.approx(0.08 * FF)
    assert terms["stage 2 total"] == pytest.approx(0.08 * FF)
    assert terms["stage 1 supplies"] == pytest.approx(0, abs=1e-6 * FF)


def test_nets_in_either_order_on_a_line():
    swapped = case_text().replace("C11 n1 p2 2f", "C11 p2 n1 2f").replace("C29 p0 vss", "C29 vss p0")
    assert swapped != case_text()
    assert couplings(swapped) == couplings(case_text())


def test_inputs_swapped_on_one_stage():
    # stage 1 wired with its inputs exchanged: in_p's couplings sit on the other output
    table = symmetric()
    table[("n1", "p0")], table[("p0", "p1")] = table[("p0", "p1")], table[("n1", "p0")]
    worst, _, terms = coupling_mismatch(table)
    assert terms["stage 1 cross"] == pytest.approx(1.9 * FF)
    assert terms["stage 1 straight"] == pytest.approx(1.9 * FF)
    assert worst == pytest.approx(1.9 * FF)


def test_only_the_ring_subcircuit_counts():
    table = couplings(case_text())
    assert table[("n0", "p0")] == pytest.approx(5 * FF)
    with pytest.raises(ValueError, match="no subcircuit"):
        couplings(case_text(), cell="vco_ring")


def test_suffixes():
    assert spice_number("2.5f") == pytest.approx(2.5e-15)
    assert spice_number("3e-15") == pytest.approx(3e-15)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number(".5pF") == pytest.approx(0.5e-12)


@pytest.mark.parametrize("text", ["", "C1 p0 n1 2f\n", "* title\n.subckt inv a y\nC1 a y 1f\n.ends\n"])
def test_missing_ring_raises(text):
    with pytest.raises(ValueError, match="no subcircuit vco"):
        couplings(text)


@pytest.mark.parametrize("old, new", [("C12 p2 n1 0.25f", "C12 p2 n1 0.2.5f"), ("C12 p2 n1 0.25f", "C12 p2 n1"),
                                      ("C12 p2 n1 0.25f", "C12 p2 n1 -0.25f"), ("C12 p2 n1 0.25f", "C12 p2 n1 nan")])
def test_garbled_capacitor_raises(old, new):
    text = case_text()
    assert old in text
    with pytest.raises(ValueError):
        couplings(text.replace(old, new))


def test_missing_node_raises():
    lines = case_text().splitlines()
    text = "\n".join(line for line in lines if not (line.startswith("C") and " n2 " in line + " "))
    assert len(text.splitlines()) == len(lines) - 7
    with pytest.raises(ValueError, match="n2"):
        coupling_mismatch(couplings(text))


def test_no_wiring_is_empty():
    assert couplings(".subckt vco p0 n0 vdd vss\nX0 p0 n0 vss vss nfet w=1 l=1\n.ends\n") == {}
    with pytest.raises(ValueError, match="p0"):
        coupling_mismatch({})
