import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "doc"))
import crossings  # noqa: E402


def test_result_line():
    text = crossings.read_result(CASES / "spread-ss_bcs.txt", "spread", "ss_bcs")
    assert text == "trip_rise_v=3.3016, hyst_mv=5.148"


def test_failed_run_is_kept_as_text():
    text = crossings.read_result(CASES / "spread-ff_wcs.txt", "spread", "ff_wcs")
    assert "found nothing" in text


def test_no_result_line_fails():
    with pytest.raises(ValueError):
        crossings.read_result(CASES / "comp-ss_bcs.txt", "comp", "ss_bcs")


def test_missing_run_fails():
    with pytest.raises(FileNotFoundError):
        crossings.read_result(CASES / "rowdrv-ss_bcs.txt", "rowdrv", "ss_bcs")


def test_conditions_of_the_crossings():
    conditions = crossings.corner_conditions(ROOT / "crossings" / "crossings.toml")
    assert conditions["ff_lovdd_hot"] == "ff | 1.71 | 85 | bcs resistors and capacitors"
    assert conditions["ss_bcs"].startswith("ss | 1.71 | -20 | bcs")
