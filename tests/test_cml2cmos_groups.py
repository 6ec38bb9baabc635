import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("cml2cmos_groups", os.path.join(ROOT, "benches", "cml2cmos_groups.py"))
groups = importlib.util.module_from_spec(spec)
spec.loader.exec_module(groups)

TEXT = "\n".join([
    ".subckt cml2cmos_input in a1 ibias vdd vss",
    "xn1 a1 g f vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ; area sets the trip",
    "xp1 a1 g vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15",
    ".ends cml2cmos_input",
    ".subckt cml2cmos_output a1 out vdd vss",
    "xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ; matching",
    ".ends cml2cmos_output",
    ".subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y",
    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
    ".ends",
    "xtop a b sky130_fd_pr__nfet_01v8 w=1 l=1",
])


def quiet_lines(group):
    lines = groups.quiet(TEXT, group).splitlines()
    return [groups.QUIET in line.split(";")[0] for line in lines]


def test_only_the_group_keeps_its_mismatch_and_the_mult_stays_before_the_comment():
    assert quiet_lines("n1") == [False, False, True, False, False, True, False, False, True, False, False]
    assert quiet_lines("inv2") == [False, True, True, False, False, False, False, False, True, False, False]
    assert quiet_lines("all") == [False] * 11
    line = groups.quiet(TEXT, "p1").splitlines()[1]
    assert line.endswith("; area sets the trip") and "l=0.15 mult=1e12 ;" in line


def test_other_holds_the_standard_cells():
    assert quiet_lines("other") == [False, True, True, False, False, True, False, False, False, False, False]
