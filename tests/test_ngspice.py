import os

import numpy as np
import pytest

from nutclk.ngspice import SimulationError, measures, read_columns

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_read_columns():
    columns = read_columns(case("wrdata_two.txt"), ["a", "b"])
    assert columns["scale"][0] == 1.13558039e-09
    assert np.all(columns["a"] == 1.8)
    assert columns["b"][-1] == 1.19727770e+00
    assert len(columns["b"]) == 7


def test_read_columns_rejects_bad_files():
    with pytest.raises(SimulationError, match="no output file"):
        read_columns(case("absent.txt"), ["a"])
    with pytest.raises(SimulationError, match="expected 2 columns"):
        read_columns(case("wrdata_two.txt"), ["a"])
    with pytest.raises(SimulationError, match="not finite"):
        read_columns(case("wrdata_nan.txt"), ["a", "b"])
    with pytest.raises((SimulationError, ValueError)):
        read_columns(case("wrdata_garbled.txt"), ["a", "b"])


def test_measures_drop_failed():
    found = measures(open(case("meas_failed.log")).read())
    assert found == {"trise": 1.967221e-09}
    found = measures("tper = 1.25e-09\nother = 2\ntper = failed\n")
    assert found == {"other": 2.0}


def test_outputs_of_a_deck():
    from nutclk.ngspice import outputs
    deck = ".control\ntran 1n 10n\nwrdata loop.txt v(a)\n  WRDATA ring.txt v(b)\n* wrdata old.txt\n.endc\n"
    assert outputs(deck) == ["loop.txt", "ring.txt"]


def test_run_removes_stale_output(tmp_path):
    from nutclk.ngspice import run
    stale = tmp_path / "out.txt"
    stale.write_text("1 2\n")
    deck = "* wrdata never reached\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nif 0\nwrdata out.txt v(a)\nend\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="wrote no"):
        run(deck, str(tmp_path), "stale")
    assert not stale.exists()
    deck = "* written\nr1 a 0 1k\nv1 a 0 1\n.control\ntran 1n 10n\nwrdata out.txt v(a)\n.endc\n.end\n"
    run(deck, str(tmp_path), "fresh")
    assert read_columns(str(stale), ["a"])["a"][0] == pytest.approx(1.0)
