import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "spread.py"

sys.path.insert(0, str(SCRIPT.parent))
import spread  # noqa: E402


def test_known_answer():
    table = spread.summarise(spread.corner_runs(CASES / "spread" / "tt", "tt"))
    assert table["trip_rise_v"][0] == pytest.approx(3.32)
    assert table["trip_rise_v"][1] == pytest.approx(0.030)
    assert table["trip_fall_v"][0] == pytest.approx(3.30)
    assert table["hyst_mv"][0] == pytest.approx(20.0)


def test_margins_use_the_right_trip(tmp_path):
    out = tmp_path / "spread.md"
    subprocess.run([sys.executable, str(SCRIPT), str(CASES / "spread"), str(out), "tt"], check=True,
                   capture_output=True)
    row = [line for line in out.read_text().splitlines() if line.startswith("| tt ")][0]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1] == "3"
    assert cells[7] == "70"
    assert cells[8] == "250"


def test_garbled_run_fails():
    with pytest.raises(ValueError):
        spread.corner_runs(CASES / "spread_garbled" / "tt", "tt")


def test_missing_corner_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "spread"), str(tmp_path / "x.md"), "ff_hot"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.md").exists()


def test_one_sample_is_no_spread():
    with pytest.raises(ValueError):
        spread.summarise([{"trip_rise_v": 3.3, "trip_fall_v": 3.29, "hyst_mv": 10.0}])
