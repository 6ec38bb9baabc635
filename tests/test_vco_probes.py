import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
CASES = os.path.join(ROOT, "tests", "cases")

import vco  # noqa: E402


def test_probes_in_the_schematic_cells():
    found = vco.probes(os.path.join(ROOT, "circuits", "vco.spice"))
    assert found["a"]["vgs"] == "@m.xvco.xc0.xia1.msky130_fd_pr__pfet_01v8[vgs]"
    assert found["b"]["vdsat"] == "@m.xvco.xc0.xib1.msky130_fd_pr__pfet_01v8[vdsat]"


def test_probes_in_the_flat_ring_take_the_device_with_its_source_on_vdd():
    # x4 and x7 have vint on their gate too, but their source on p0 and n0
    found = vco.probes(os.path.join(CASES, "flat_ring.spice"))
    assert found["a"]["vth"] == "@m.xvco.x5.msky130_fd_pr__pfet_01v8[vth]"
    assert found["b"]["vds"] == "@m.xvco.x6.msky130_fd_pr__pfet_01v8[vds]"
    assert vco.saved(os.path.join(CASES, "flat_ring.spice"))[3:5] == [found["a"]["vgs"], found["a"]["vds"]]


def test_probes_refuse_a_ring_without_integral_devices():
    with pytest.raises(vco.BenchError):
        vco.probes(os.path.join(CASES, "noise_three_cells.spice"))


def test_read_gains_takes_the_smallest_stage_and_flags_unbalanced_points():
    text = ("cell 0 gains 2.6 2.5 2.7 2.6 common 1.68 balance 1e-13 2e-13 -1e-13 0\n"
            "cell 1 gains 3.1 3.0 3.2 2.9 common 1.65 balance 1e-13 0.002 0 0\n"
            "cell 2 gains 3.1 common 1.65 balance 0\n")
    values, unbalanced = vco.read_gains(text, 3)
    assert values == {0: pytest.approx(2.5), 1: pytest.approx(2.9)}
    assert unbalanced == [1]
