import os
import shutil
import sys

import pytest

from nutclk.bench import run_view

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "run_view")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import phase_noise_plot  # noqa: E402
import plots  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def test_view_of_an_extracted_ring_with_schematic_blocks():
    assert run_view(case("extracted")) == ("extracted ring and schematic blocks", "ss_hot")


def test_view_of_a_table_inside_the_run_folder():
    path = os.path.join(case("extracted"), "noise", "phase_noise.csv")
    assert run_view(path) == ("extracted ring and schematic blocks", "ss_hot")


def test_view_of_a_schematic_ring():
    assert run_view(case("schematic")) == ("schematic", "tt")


def test_view_of_the_ring_alone():
    # the kit's standard cells are neither schematic nor drawn blocks of the project
    assert run_view(case("ring")) == ("extracted ring", "ff_cold")


@pytest.mark.parametrize("name, text", [
    ("no_vco", "no vco cell"), ("no_header", "no header.spice"), ("bare", "not a cell netlist"),
])
def test_a_run_that_does_not_name_its_view_fails(name, text):
    with pytest.raises(ValueError, match=text):
        run_view(case(name))


def test_a_folder_outside_any_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no signoff run folder"):
        run_view(str(tmp_path))


def test_tuning_title_from_its_run(tmp_path):
    image = tmp_path / "tuning.png"
    title = plots.tuning(case("extracted"), str(image))
    assert title == "tuning curves, 16 bands, extracted ring and schematic blocks, ss_hot"
    assert image.stat().st_size > 1000


def test_tuning_title_of_a_schematic_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(case("schematic"), run)
    shutil.copy(os.path.join(case("extracted"), "tuning.csv"), run)
    assert plots.tuning(str(run), str(tmp_path / "tuning.png")) == "tuning curves, 16 bands, schematic, tt"


def test_phase_noise_title_from_its_run(tmp_path):
    path = os.path.join(case("extracted"), "noise", "phase_noise.csv")
    title = phase_noise_plot.draw(path, str(tmp_path / "phase_noise.png"))
    assert title == "output phase noise by source, estimate, model with extracted ring and schematic blocks, ss_hot"


def test_phase_noise_table_outside_a_run_fails(tmp_path):
    path = tmp_path / "phase_noise.csv"
    shutil.copy(os.path.join(case("extracted"), "noise", "phase_noise.csv"), path)
    with pytest.raises(ValueError, match="no signoff run folder"):
        phase_noise_plot.draw(str(path), str(tmp_path / "phase_noise.png"))
