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


def test_side_by_side_keeps_order_of_results_and_output(capsys):
    import sys
    import threading
    from nutclk.ngspice import side_by_side
    first_may_end = threading.Event()

    def part(name, wait=None, done=None):
        if wait is not None:
            assert wait.wait(60)
        print(f"# {name} ran", file=sys.stderr)
        print(f"{name} = 1")
        if done is not None:
            done.set()
        return name

    with side_by_side(2) as runs:
        first = runs.submit(part, "first", wait=first_may_end)
        second = runs.submit(part, "second", done=first_may_end)
        print("main = 0")
        assert first.result() == "first"
        assert second.result() == "second"
    captured = capsys.readouterr()
    assert captured.out == "main = 0\nfirst = 1\nsecond = 1\n"
    assert captured.err == "# first ran\n# second ran\n"
    assert sys.stdout is not None and type(sys.stdout).__name__ != "_Stream"


def test_side_by_side_runs_at_most_its_workers():
    import threading
    from nutclk.ngspice import side_by_side
    lock, running, most = threading.Lock(), [0], [0]
    release = threading.Semaphore(0)

    def part():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        assert release.acquire(timeout=60)
        with lock:
            running[0] -= 1

    with side_by_side(2) as runs:
        tasks = [runs.submit(part) for _ in range(5)]
        for _ in tasks:
            release.release()
        for task in tasks:
            task.result()
    assert most[0] <= 2


def test_side_by_side_raises_a_failure_in_order():
    from nutclk.ngspice import side_by_side

    def fail(text):
        raise SimulationError(text)

    with pytest.raises(SimulationError, match="first"):
        with side_by_side(2) as runs:
            tasks = [runs.submit(fail, "first"), runs.submit(fail, "second")]
            for task in tasks:
                task.result()
    with pytest.raises(SimulationError, match="never taken"):
        with side_by_side(2) as runs:
            runs.submit(lambda: 1)
            runs.submit(fail, "never taken")


def test_side_by_side_drops_waiting_tasks_after_a_failure():
    import time
    from nutclk.ngspice import side_by_side
    waiting, ran = [], []

    def hold():
        # the running task ends once the one behind it is dropped
        for _ in range(6000):
            if waiting and waiting[0].future.cancelled():
                ran.append("held")
                return
            time.sleep(0.01)

    with pytest.raises(SimulationError, match="main"):
        with side_by_side(1) as runs:
            runs.submit(hold)
            waiting.append(runs.submit(lambda: ran.append("later")))
            raise SimulationError("main failed")
    assert ran == ["held"]



def test_presets_of_a_deck():
    from nutclk.ngspice import presets
    deck = (".ic v(xdut.vint)=0.435224 v(xdut.vprop)=0.473271 v(xdut.p0)=1.8 v(xdut.n0)={vdd - 0.6}\n"
            ".IC V(vintb)=0.65\n* .ic v(vint)=0.1\nvint vint 0 0.3\n")
    assert presets(deck) == {"xdut.vint": 0.435224, "xdut.vprop": 0.473271, "vintb": 0.65}
    assert presets(".ic v(p0)=1.8 v(xph)=0\n") == {}
    with pytest.raises(SimulationError, match="not a number"):
        presets(".ic v(vint)={vlow}\n")


def test_braced_presets_from_the_included_parameters(tmp_path):
    from nutclk.ngspice import presets
    (tmp_path / "kit.spice").write_text("* ss_cold\n.param vdd=1.71\n")
    deck = ".include kit.spice\n.param share=0.264\n.ic v(vint)={share*vdd} v(vprop)={ vdd / 2 - 0.1 }\n"
    found = presets(deck, str(tmp_path))
    assert found["vint"] == pytest.approx(0.264 * 1.71, abs=1e-12)
    assert found["vprop"] == pytest.approx(0.755, abs=1e-12)
    # without the folder the include is not read, so vdd is unknown
    with pytest.raises(SimulationError, match="not a number"):
        presets(deck)
    # a parameter given two values is no value
    (tmp_path / "kit.spice").write_text(".param vdd=1.71\n.param vdd=1.89\n")
    with pytest.raises(SimulationError, match="not a number"):
        presets(deck, str(tmp_path))
    with pytest.raises(SimulationError, match="not a number"):
        presets(".ic v(vint)={vdd**2}\n.param vdd=1.8\n")


def test_preset_check_lines_follow_the_transient():
    from nutclk.ngspice import with_preset_check
    deck = ".ic v(vint)=0.4 v(vprop)=0.5\n.control\nset num_threads=1\ntran 1p 1n\nwrdata a.txt v(a)\n.endc\n"
    found = {"vint": 0.4, "vprop": 0.5}
    lines = with_preset_check(deck, found).splitlines()
    assert lines[4:8] == ["let preset_check0 = v(vint)[0]", 'echo "preset_check0 = $&preset_check0"',
                          "let preset_check1 = v(vprop)[0]", 'echo "preset_check1 = $&preset_check1"']
    assert lines[8] == "wrdata a.txt v(a)"
    assert with_preset_check(deck, {}) == deck
    assert with_preset_check(".ic v(vint)=0.4\n.control\nop\n.endc\n", {"vint": 0.4}).count("preset_check") == 0


def test_check_presets():
    from nutclk.ngspice import check_presets
    found = {"xdut.vint": 0.475, "xdut.vprop": 0.4514}
    check_presets("preset_check0 = 4.7540e-01\npreset_check1 = 4.5100e-01\n", found, "loop.sp")
    # either control off, in either direction
    with pytest.raises(SimulationError, match=r"loop.sp: v\(xdut.vint\) is 0.4730 V .* preset of 0.4750 V, 2.0 mV off"):
        check_presets("preset_check0 = 0.473\npreset_check1 = 0.4514\n", found, "loop.sp")
    with pytest.raises(SimulationError, match=r"v\(xdut.vprop\) is 0.4530 V"):
        check_presets("preset_check0 = 0.475\npreset_check1 = 0.453\n", found, "loop.sp")
    with pytest.raises(SimulationError, match="no value of v\\(xdut.vprop\\)"):
        check_presets("preset_check0 = 0.475\n", found, "loop.sp")
    with pytest.raises(SimulationError, match="no value"):
        check_presets("preset_check0 = garbled\npreset_check1 = 0.4514\n", found, "loop.sp")


def test_run_checks_the_presets(tmp_path):
    from nutclk.ngspice import run
    deck = ("* preset held\nr1 a vint 1k\nv1 a 0 1\nc1 vint 0 1n\n.ic v(vint)=0.3\n.control\ntran 1n 10n\n"
            "wrdata out.txt v(vint)\n.endc\n.end\n")
    text = run(deck, str(tmp_path), "held")
    assert "preset_check0" in text
    # a preset on a node that a source holds elsewhere is not kept
    deck = deck.replace("r1 a vint 1k\nv1 a 0 1", "v1 vint 0 1").replace("* preset held", "* preset lost")
    with pytest.raises(SimulationError, match=r"lost.sp: v\(vint\) is 1.0000 V .* preset of 0.3000 V"):
        run(deck, str(tmp_path), "lost")


def test_dropped_presets_of_a_recorded_run():
    # loop bench probe deck at ss, 1.71 V, -40 C: the operating point fails and the transient op drops .ic
    from nutclk.ngspice import check_presets, presets
    found = presets(open(case("ic_dropped_ss_cold.sp")).read())
    assert found == {"xdut.vint": 0.475, "xdut.vprop": 0.45144}
    text = open(case("ic_dropped_ss_cold.log")).read()
    with pytest.raises(SimulationError, match=r"ic_dropped_ss_cold.sp: v\(xdut.vint\) is 0.3163 V at the first time "
                                              r"point against its .ic preset of 0.4750 V, 158.7 mV off .*source "
                                              r"stepping\) and ngspice started from a transient op"):
        check_presets(text, found, "ic_dropped_ss_cold.sp")


def test_presets_kept_with_the_prescaler_preset():
    # the same deck with the prescaler's counter loop preset (a1 at vdd, a2 at 0): the operating point
    # converges in dynamic gmin stepping and the transient starts from the presets
    from nutclk.ngspice import STEPPING_FAILED, TRANSIENT_OP, check_presets, presets
    deck = open(case("ic_kept_ss_cold.sp")).read()
    assert ".ic v(xdut.xpre.a1)=1.71 v(xdut.xpre.a2)=0" in deck
    found = presets(deck)
    assert found == {"xdut.vint": 0.475, "xdut.vprop": 0.45144}
    text = open(case("ic_kept_ss_cold.log")).read()
    assert "Dynamic gmin stepping completed" in text
    assert not STEPPING_FAILED.search(text) and not TRANSIENT_OP.search(text)
    check_presets(text, found, "ic_kept_ss_cold.sp")
    assert measures(text)["preset_check0"] == 0.475


def test_preset_check_saves_the_controls():
    from nutclk.ngspice import run, with_preset_check
    deck = ".ic v(vprop)=0.5\n.save v(a)\n.control\ntran 1p 1n\nwrdata a.txt v(a)\n.endc\n"
    assert with_preset_check(deck, {"vprop": 0.5}).splitlines()[1:3] == [".save v(a)", ".save v(vprop)"]
    assert ".save" not in with_preset_check(deck.replace(".save v(a)\n", ""), {"vprop": 0.5})


def test_run_checks_a_preset_that_is_not_saved(tmp_path):
    from nutclk.ngspice import run
    deck = ("* preset not saved\nr1 a vprop 1k\nv1 a 0 1\nc1 vprop 0 1n\n.ic v(vprop)=0.3\n.save v(a)\n.control\n"
            "tran 1n 10n\nwrdata out.txt v(a)\n.endc\n.end\n")
    assert "preset_check0 = 0.3" in run(deck, str(tmp_path), "saved")
