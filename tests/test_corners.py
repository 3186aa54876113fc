from pathlib import Path

import pytest

from ondloopsizer import corners, sizer

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "corners"
LIMITS = ROOT / "signoff" / "vco.limits.toml"


def test_the_specification_corners():
    found = corners.read(LIMITS)
    assert (found["slow_hot"].vdd, found["slow_hot"].temp, found["slow_hot"].hbt) == (3.135, 125, "wcs")
    assert found["tt"].models()[-1] == ".lib cornerHBT.lib hbt_typ"
    assert ".temp -40" in found["fast_cold"].header()


@pytest.mark.parametrize("name, message", [("no_fast_cold.toml", "fast_cold"), ("unknown_passive.toml", "unknown")])
def test_bad_corners_fail(name, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.read(CASES / name)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.read(tmp_path / "none.toml")


def test_sizer_limits_come_from_the_specification():
    assert sizer.spec_limits(LIMITS) == {"f_min": 70, "f_max": 90, "target_low": 79, "target_high": 81, "breakdown": 1.6}


def test_a_specification_without_a_band_row_fails():
    with pytest.raises(sizer.SizingError, match="has no row"):
        sizer.spec_limits(CASES / "no_fast_cold.toml")
