import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
judge = logic_bench.judge


def entry(passed, detail):
    return {"case": "a", "passed": passed, "detail": detail}


def test_ordinary_cases():
    assert judge(entry(True, "fine"), None) == ("pass", False)
    assert judge(entry(False, "CaseFailure: lock dropped"), None) == ("FAIL", True)
    assert judge(None, None) == ("FAIL", True)
    assert judge(None, ("reason", "lock declared")) == ("FAIL", True)


def test_listed_miss_must_fail_as_listed():
    listed = ("the flag counts frequency only", "lock declared with dead pumps")
    state, failure = judge(entry(False, "CaseFailure: lock declared with dead pumps"), listed)
    assert state.startswith("listed miss") and not failure
    # a slip that fails the case otherwise is a failure, not the listed miss
    state, failure = judge(entry(False, "CaseFailure: pfd never enabled"), listed)
    assert state.startswith("FAIL") and failure
    state, failure = judge(entry(True, "no lock with dead pumps"), listed)
    assert state.startswith("PASS, listed") and not failure
