import os
import subprocess
import sys

import pytest

from nutclk import kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_known_corner_header():
    text = kit.header("ss_hot")
    assert text.startswith("* ss_hot\n")
    assert ".param vdd=1.71\n" in text
    assert ".temp 125\n" in text
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text


def test_unknown_corner_names_the_known_ones():
    with pytest.raises(ValueError, match="unknown corner 'nokit'; known corners: tt, ss_hot, ff_cold"):
        kit.header("nokit")


def test_unknown_corner_writes_nothing(tmp_path):
    target = tmp_path / "tb" / "nokit" / "kit.spice"
    with pytest.raises(SystemExit, match="nokit"):
        kit.main(["nokit", str(target)])
    assert not (tmp_path / "tb").exists()


def test_unknown_corner_keeps_an_older_file(tmp_path):
    target = tmp_path / "kit.spice"
    target.write_text("* tt\n")
    with pytest.raises(SystemExit):
        kit.main(["nokit", str(target)])
    assert target.read_text() == "* tt\n"
    assert os.listdir(tmp_path) == ["kit.spice"]


def test_known_corner_is_written(tmp_path):
    target = tmp_path / "tb" / "tt" / "kit.spice"
    kit.main(["tt", str(target)])
    assert target.read_text() == kit.header("tt")
    assert os.listdir(target.parent) == ["kit.spice"]


def test_command_line_error_is_one_line(tmp_path):
    target = tmp_path / "kit.spice"
    done = subprocess.run([sys.executable, "-m", "nutclk.kit", "nokit", str(target)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.strip().splitlines() == [
        "nutclk.kit: unknown corner 'nokit'; known corners: tt, ss_hot, ff_cold, ss_cold, ff_hot, ff_hot_1v89"]
    assert not target.exists()
