import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import crossing_loop  # noqa: E402


def test_configuration_adds_the_crossings(tmp_path):
    path = crossing_loop.configuration(str(tmp_path))
    with open(os.path.join(crossing_loop.ROOT, path), "rb") as handle:
        data = tomllib.load(handle)
    assert data["include"] == "signoff/nutclk.toml"
    corners = {corner["name"]: corner for corner in data["corner"]}
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high",
                                  "cap": "high"}
    assert corners["ff_hot"]["process"] == "ff" and corners["ff_hot"]["temp"] == 125


def test_printed_reads_figures_and_skips_notes(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# note = 3\nlock_err_ps = 86.4\noffset_ps = -92.7\nbad = many\n")
    assert crossing_loop.printed(str(log)) == {"lock_err_ps": 86.4, "offset_ps": -92.7}
    assert crossing_loop.printed(str(tmp_path / "missing.log")) == {}


def test_report_marks_missing_figures_and_runs():
    results = {("loop", "ss_cold"): {"status": 1, "wall": 60.0, "cpu": 120.0, "figures": {"offset_ps": -92.7},
                                     "log": "x.log"}}
    text = crossing_loop.report(results, "abc1234")
    assert "| static offset (loop.offset_ps) | ps | -92.7 | not run |" in text
    assert "| lock error (loop.lock_err_ps) | ps | no figure | not run |" in text
    assert "| loop ss_cold | 1 | 1.0 | 2.0 | x.log |" in text
