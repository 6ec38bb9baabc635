import pytest

from nutclk.netlist import merge_parallel

FET = "sky130_fd_pr__nfet_01v8"


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def test_identical_fingers_become_one_device():
    text = "\n".join([".subckt a d g s b",
                      f"X1 d g s b {FET} ad=0.1 w=0.5 l=0.15",
                      f"X2 d g s b {FET} ad=0.1 w=0.5 l=0.15",
                      f"X3 d g s b {FET} ad=0.1 w=0.5 l=0.15",
                      f"X4 d g s b {FET} ad=0.2 w=0.5 l=0.15",
                      ".ends"])
    found = instances(merge_parallel(text))
    assert found == [["X1", "d", "g", "s", "b", FET, "ad=0.1", "w=0.5", "l=0.15", "m=3"],
                     ["X4", "d", "g", "s", "b", FET, "ad=0.2", "w=0.5", "l=0.15", "m=1"]]


def test_counts_add_and_the_first_name_stays_in_either_order():
    one = f"X7 d g s b {FET} w=1 l=0.15 m=2"
    two = f"X8 d g s b {FET} w=1 l=0.15"
    for first, second, name in ((one, two, "X7"), (two, one, "X8")):
        found = instances(merge_parallel(f".subckt a d g s b\n{first}\n{second}\n.ends"))
        assert found == [[name, "d", "g", "s", "b", FET, "w=1", "l=0.15", "m=3"]]


def test_other_subcircuits_other_nodes_and_other_lines_stay_apart():
    text = "\n".join([".subckt a d g s b", f"X1 d g s b {FET} w=1", f"X2 s g d b {FET} w=1", "C1 d s 1f",
                      "X3 d g s b other_cell", "X4 d g s b other_cell", ".ends",
                      ".subckt c d g s b", f"X1 d g s b {FET} w=1", ".ends",
                      f"X9 d g s b {FET} w=1", f"X10 d g s b {FET} w=1"])
    merged = merge_parallel(text)
    assert [words[0] for words in instances(merged)] == ["X1", "X2", "X3", "X4", "X1", "X9", "X10"]
    assert "C1 d s 1f" in merged.splitlines()


def test_continuation_lines_are_joined():
    text = f".subckt a d g s b\nX1 d g s b {FET}\n+ w=1 l=0.15\nX2 d g s b {FET} w=1\n+ l=0.15\n.ends"
    assert instances(merge_parallel(text)) == [["X1", "d", "g", "s", "b", FET, "w=1", "l=0.15", "m=2"]]


@pytest.mark.parametrize("count", ["m=0", "m=1.5", "m=2 m=3"])
def test_a_count_that_is_not_a_whole_number_fails(count):
    with pytest.raises(ValueError):
        merge_parallel(f".subckt a d g s b\nX1 d g s b {FET} w=1 {count}\n.ends")


def test_a_cell_defined_twice_keeps_both_definitions_apart():
    cell = f".subckt a d g s b\nX1 d g s b {FET} w=1\n.ends"
    merged = merge_parallel(cell + "\n" + cell)
    assert [words for words in instances(merged)] == [["X1", "d", "g", "s", "b", FET, "w=1", "m=1"]] * 2
