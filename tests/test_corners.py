import re
from pathlib import Path

import pytest

from ondloopsizer import corners, kit, sizer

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


# MISMATCH SAMPLES

def test_a_mismatch_sample_loads_the_mismatch_sections_and_seeds_them():
    header = corners.read(LIMITS)["tt"].header(1).splitlines()
    assert {".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerMOShv.lib mos_tt_mismatch",
            ".lib cornerHBT.lib hbt_typ_mismatch", ".lib cornerRES.lib res_typ_mismatch",
            ".lib cornerCAP.lib cap_typ_mismatch", ".option seed=1"} <= set(header)


def test_a_header_without_a_sample_has_no_mismatch_and_no_seed():
    header = corners.read(LIMITS)["tt"].header()
    assert "_mismatch" not in header and "seed" not in header
    assert ".lib cornerHBT.lib hbt_typ\n" in header


@pytest.mark.parametrize("sample", [0, -1, 1.5, True, "1"])
def test_a_sample_that_is_not_a_whole_number_from_1_is_refused(sample):
    with pytest.raises(corners.CornerError, match="whole number from 1"):
        corners.read(LIMITS)["tt"].header(sample)


def test_every_section_that_a_header_loads_is_in_the_kit():
    sections = {}
    for library in kit.models().glob("corner*.lib"):
        sections[library.name] = {match.lower() for match in
                                  re.findall(r"^\s*\.lib\s+(\w+)\s*$", library.read_text(), re.M | re.I)}
    for corner in corners.read(LIMITS).values():
        for line in corner.header(3).splitlines() + corner.header().splitlines():
            if line.startswith(".lib "):
                _, library, section = line.split()
                assert section.lower() in sections.get(library, set()), line
