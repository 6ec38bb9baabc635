import importlib.util
import json
import os

import pytest

from nutclk.rtl import parameter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("plant_cases", os.path.join(ROOT, "benches", "plant_cases.py"))
plant_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plant_cases)


def model_run(tmp_path, corner, view="schematic", trim_constant=None, **changes):
    with open(os.path.join(ROOT, "tests", "cases", "logic", "tt.json")) as handle:
        params = json.load(handle)
    params.pop("source", None)
    params.update(corner=corner, **changes)
    runs = tmp_path / "nutclk.sim.model" / "spec" / "model"
    (runs / corner).mkdir(parents=True)
    (runs / corner / "plant.json").write_text(json.dumps(params))
    if trim_constant is not None:
        (runs / corner / "parameters.json").write_text(json.dumps({"blocks": {"trim_constant": trim_constant}}))
    netlists = tmp_path / "nutclk.sim.model" / "netlists"
    netlists.mkdir(exist_ok=True)
    (netlists / f"vco.{view}.spice").write_text("")
    return runs, params


def test_a_generated_set_is_the_run_with_its_record(tmp_path):
    runs, params = model_run(tmp_path, "ss_hot", acquire_tau_s=1.2e-6)
    cases = tmp_path / "cases"
    cases.mkdir()
    target = plant_cases.generate(str(runs), str(cases), "ss_hot")
    written = json.loads(open(target).read())
    record = written.pop("source")
    assert written == params
    assert record["corner"] == "ss_hot" and record["bench"] == "model"
    assert "benches/plant_cases.py" in record["generated_by"]
    assert "'signoff sim signoff/nutclk.toml model --corner ss_hot'" in record["generated_by"]
    assert record["view"].startswith("vco schematic")
    assert "trim_constant" not in record


def test_a_set_records_the_run_it_came_from(tmp_path):
    runs, _ = model_run(tmp_path, "ff_cold", trim_constant=1234)
    cases = tmp_path / "cases"
    cases.mkdir()
    origin = "the model bench at corner {corner} of a saved run"
    record = json.loads(open(plant_cases.generate(str(runs), str(cases), "ff_cold", origin)).read())["source"]
    assert record["generated_by"] == "benches/plant_cases.py from plant.json of the model bench at corner ff_cold " \
                                     "of a saved run"
    assert "signoff sim" not in record["generated_by"]
    assert record["trim_constant"] == 1234


@pytest.mark.parametrize("corner", plant_cases.CORNERS)
def test_the_sets_are_of_the_built_trim_constant(corner):
    with open(os.path.join(ROOT, "tests", "cases", "logic", f"{corner}.json")) as handle:
        record = json.load(handle)["source"]
    assert record["corner"] == corner
    assert record["trim_constant"] == parameter("TRIM_CONSTANT")


def test_the_view_follows_the_netlist(tmp_path):
    runs, _ = model_run(tmp_path, "tt", view="layout")
    cases = tmp_path / "cases"
    cases.mkdir()
    record = json.loads(open(plant_cases.generate(str(runs), str(cases), "tt")).read())["source"]
    assert record["view"].startswith("vco layout")


def test_a_missing_or_wrong_run_stops(tmp_path):
    runs, _ = model_run(tmp_path, "tt")
    with pytest.raises(SystemExit, match="no plant parameters"):
        plant_cases.generate(str(runs), str(tmp_path), "ff_cold")
    (runs / "ff_cold").mkdir()
    (runs / "ff_cold" / "plant.json").write_text((runs / "tt" / "plant.json").read_text())
    with pytest.raises(SystemExit, match="corner tt"):
        plant_cases.generate(str(runs), str(tmp_path), "ff_cold")
