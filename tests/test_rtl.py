import pytest

from nutclk.rtl import PACKAGE, parameter


def test_trim_constant_from_package():
    assert parameter("TRIM_WINDOW") == 64
    assert parameter("TRIM_PRESCALE") == 4
    assert 1 <= parameter("TRIM_CONSTANT") <= 100000


def test_parameter_absent_or_twice(tmp_path):
    source = tmp_path / "pkg.sv"
    source.write_text("localparam int unsigned A = 3;\nlocalparam int unsigned A = 4;\n")
    with pytest.raises(ValueError, match="2 definitions"):
        parameter("A", str(source))
    with pytest.raises(ValueError, match="0 definitions"):
        parameter("B", str(source))
    with pytest.raises(FileNotFoundError):
        parameter("A", str(tmp_path / "absent.sv"))
    assert PACKAGE.endswith("nutclk_pkg.sv")


def test_band_wait_covers_the_band_settling():
    from nutclk.plant import BAND_SETTLING
    slowest = max(max(times) for _, times in BAND_SETTLING.values())
    assert slowest == BAND_SETTLING["ss_cold"][1][1]
    assert parameter("BAND_WAIT") * 20e-9 >= slowest
