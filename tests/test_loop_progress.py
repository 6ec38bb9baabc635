import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import loop  # noqa: E402
from nutclk import ngspice  # noqa: E402


def test_whole_run_progress(tmp_path, capsys, monkeypatch):
    # divider 150 ps behind the reference: every pause notes +150 ps, one a reference period
    monkeypatch.setattr(loop, "PROGRESS_POLL", 0.05)
    saves = "v(ref_clk) v(div_out)"
    deck = ("* progress\nvr ref_clk 0 pulse(0 1.8 1n 100p 100p 9.9n 20n)\nrr ref_clk 0 1k\n"
            "vd div_out 0 pulse(0 1.8 1.15n 100p 100p 9.9n 20n)\nrd div_out 0 1k\n"
            + loop.transient(saves, 50e-12, 100e-9, (25e-9, 20e-9, 0.9)))
    with loop.Progress(os.path.join(tmp_path, "progress.txt"), 100e-9, "whole run"):
        ngspice.run(deck, str(tmp_path), "loop")
    lines = open(os.path.join(tmp_path, "progress.txt")).read().splitlines()
    assert len(lines) == 4
    noted = [line for line in capsys.readouterr().err.splitlines() if line.startswith("# whole run")]
    assert len(noted) == 4
    assert noted[0].startswith("# whole run: 25 of 100 ns simulated, phase error 150.0 ps at the reference edge at 21.")
    assert "85 of 100 ns" in noted[-1]
    data = ngspice.read_columns(os.path.join(tmp_path, "loop.txt"), ["ref_clk", "div_out"])
    assert abs(data["scale"][-1] - 100e-9) < 1e-12


def test_progress_line_not_read(capsys):
    loop.Progress("/nonexistent/progress.txt", 1e-6, "whole run").show("garbled")
    assert "progress line 'garbled' not read" in capsys.readouterr().err
