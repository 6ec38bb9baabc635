import importlib.util
import os
import shutil

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "phases")
spec = importlib.util.spec_from_file_location("phases_table", os.path.join(ROOT, "benches", "phases_table.py"))
phases_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases_table)


def copy(tmp_path):
    target = tmp_path / "tt"
    shutil.copytree(CASE, target)
    return target


def test_two_samples_give_the_known_figures():
    run = phases_table.read_corner(CASE)
    assert run["corner"] == "tt" and list(run["samples"]) == [3, 5]
    found = phases_table.figures(run)
    assert found["worst"] == pytest.approx(6.0)
    assert (found["sample"], found["pair"]) == (5, 2)
    assert (found["worst_min"], found["worst_median"]) == pytest.approx((2.0, 4.0))
    assert found["ring"] == pytest.approx(1.5)
    assert found["single"] == pytest.approx(2.5)
    assert np.allclose(found["skew"], [1, -0.5, -3, 0.5, 0.5, 0.5, 0.5, 0.5])
    assert found["skew_max"] == pytest.approx(3.0)
    assert found["delay_mean"][:2] == pytest.approx([265.0, 270.0])
    assert found["delay_sigma"][1] == pytest.approx(np.sqrt(200))
    assert found["duty_mean"][0] == pytest.approx(51.0)
    assert found["duty_sigma"][0] == pytest.approx(np.sqrt(2))
    assert run["power_w"].mean() == pytest.approx(5.0e-3)
    edges, counts = phases_table.histogram([run])
    assert list(edges) == [-10, -5, 0, 5]
    assert list(counts[0]) == [1, 2, 13]


def test_run_without_mismatch_is_kept_apart():
    run = phases_table.read_corner(CASE)
    nominal = run["nominal"]
    assert nominal["sample"] is None and len(run["samples"]) == 2
    assert abs(nominal["errors"]).max() == pytest.approx(1.0)
    assert nominal["power_w"] == pytest.approx(4.6e-3)
    assert (nominal["duties"].min(), nominal["duties"].max()) == pytest.approx((48.0, 51.5))
    rows = phases_table.nominal_rows([run])
    assert rows[0] == ["largest spacing error (ps)", "1.00"]
    assert rows[3] == ["bank power (mW)", "4.60"]
    assert rows[4] == ["duty cycle, least to largest output (%)", "48.00 to 51.50"]
    assert rows[5] == ["bank power against tt's", "1.000"]


def test_power_ratio_against_tt_in_either_order(tmp_path):
    hot = tmp_path / "ss_hot"
    shutil.copytree(CASE, hot)
    for folder in hot.iterdir():
        path = folder / "summary.json"
        text = path.read_text().replace('"tt"', '"ss_hot"').replace("0.0046", "0.0069")
        path.write_text(text)
    for order in ([CASE, str(hot)], [str(hot), CASE]):
        runs = [phases_table.read_corner(folder) for folder in order]
        ratio = phases_table.nominal_rows(runs)[-1]
        hot_at = [run["corner"] for run in runs].index("ss_hot")
        assert ratio[1 + hot_at] == "1.500"
        assert ratio[2 - hot_at] == "1.000"


def test_two_runs_without_mismatch_fail(tmp_path):
    folder = copy(tmp_path)
    shutil.copytree(folder / "tt", folder / "tt_again")
    with pytest.raises(ValueError, match="without mismatch"):
        phases_table.read_corner(str(folder))


def test_tables_print_the_figures():
    text = phases_table.tables([phases_table.read_corner(CASE)])
    assert "sample 5, clk2 to clk3" in text
    assert "     - 6.00\n" in text
    assert "   * - −10 to −5\n     - 1\n" in text
    assert ".. list-table:: Run without mismatch" in text


@pytest.mark.parametrize("name", ["spacings.csv", "summary.json"])
def test_a_missing_file_fails(tmp_path, name):
    folder = copy(tmp_path)
    os.remove(folder / "tt_sample_5" / name)
    with pytest.raises((OSError, ValueError)):
        phases_table.read_corner(str(folder))
    assert phases_table.main([str(folder)]) == 1


LAST_ROW = "clk7-clk0,158.250,2.000,0.000,0.000,270.00,52.00\r\n"


@pytest.mark.parametrize("old, new", [("-6.000", "-6.0x0"), ("-6.000", "nan"), (LAST_ROW, "")])
def test_a_garbled_table_fails(tmp_path, old, new):
    folder = copy(tmp_path)
    path = folder / "tt_sample_5" / "spacings.csv"
    text = path.read_bytes().decode()
    assert old in text
    path.write_bytes(text.replace(old, new).encode())
    with pytest.raises(ValueError):
        phases_table.read_corner(str(folder))


def test_a_garbled_summary_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / "tt_sample_3" / "summary.json"
    path.write_text(path.read_text()[:-20])
    with pytest.raises(ValueError):
        phases_table.read_corner(str(folder))


def test_an_empty_sample_folder_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "tt_sample_7").mkdir()
    with pytest.raises(OSError):
        phases_table.read_corner(str(folder))
