import importlib.util
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("ring_groups", os.path.join(ROOT, "benches", "ring_groups.py"))
ring_groups = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_groups)

PAIR = "X7 p2 n1 xc2_tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.1 pd=12.35 as=2.1 ps=12.35 w=12 l=0.18"
TAIL = "X24 vss t2 xc2_tail vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.35 as=0.35 ps=2.35 w=2 l=0.3"
BASE = "X3 xc3_tail ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.35 as=0.35 ps=2.35 w=2 l=0.3"
LOAD = "X8 p1 vint vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1225 pd=1.05 as=0.1225 ps=1.05 w=0.7 l=0.15"
DIODE = "X20 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1225 pd=1.05 as=0.245 ps=2.1 w=0.7 l=0.15"
BAND = "X1 vdd g0 n0 vdd sky130_fd_pr__pfet_01v8 ad=0.084 pd=0.83 as=0.084 ps=0.83 w=0.48 l=0.15"
SWITCH = "X17 vss g1 t1 vss sky130_fd_pr__nfet_01v8 ad=0.0735 pd=0.77 as=0.0735 ps=0.77 w=0.42 l=0.15"
STACK = "X12 stack5 ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.2275 pd=1.65 as=0.455 ps=3.3 w=1.3 l=0.3"


def test_each_device_falls_in_its_group():
    found = [ring_groups.group_of(line) for line in (PAIR, TAIL, BASE, LOAD, DIODE, BAND, SWITCH, STACK)]
    assert found == ["pair", "tail", "tail", "load", "load", "band", None, None]


def test_only_the_group_keeps_its_mismatch():
    text = "\n".join([".subckt vco p0 n0", PAIR, LOAD, BAND, ".ends vco", ".subckt cml2cmos_input in a1",
                      "xn1 a1 g f vss sky130_fd_pr__nfet_01v8 w=8 l=0.15", ".ends cml2cmos_input"])
    lines = ring_groups.netlist(text, "load").splitlines()
    assert lines[1].endswith(ring_groups.QUIET) and lines[3].endswith(ring_groups.QUIET)
    assert not lines[2].endswith(ring_groups.QUIET)
    assert lines[6].endswith(ring_groups.QUIET)
    every = ring_groups.netlist(text, "all").splitlines()
    assert [line.endswith(ring_groups.QUIET) for line in every[1:4]] == [False, False, False]
    assert every[6].endswith(ring_groups.QUIET)


def test_header_turns_mismatch_on_with_the_seed():
    text = ring_groups.header(".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n", 4)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=4" in text and "seed=1" not in text


def test_commented_device_is_quieted_before_its_comment():
    text = "\n".join([".subckt cml2cmos_input in a1",
                      "xn1 a1 g f vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ; trip-point area", ".ends cml2cmos_input"])
    line = ring_groups.netlist(text, "all").splitlines()[1]
    device, _, comment = line.partition(";")
    assert device.rstrip().endswith(ring_groups.QUIET) and comment.strip() == "trip-point area"
