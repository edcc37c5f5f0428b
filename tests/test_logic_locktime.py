"""Lock-time runner of the logic bench: a known sequence, and inputs that must fail."""
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from locktime import LockTimeError, lock_time  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")

# RSTN release to loop closing: 1.7 cycles of synchroniser, 32 of bias, 4 band counts of 40
CLOSED_US = (1.7 + 32 + 160) * 0.01

# fixed loop parameters written by tests/cases/make_cases.py: band 2 sits 4 % above 800 MHz
PARAMS = ROOT / "tests" / "cases" / "model_plant.json"


def test_typical_divide_by_8(tmp_path):
    times = lock_time(PARAMS, 8, tmp_path)
    assert CLOSED_US + 0.32 <= times["lock_us"] <= 5.0
    assert CLOSED_US < times["settle_us"] <= 5.0
    assert times["lock_time_us"] == max(times["lock_us"], times["settle_us"])
    assert times["band"] == 2


def test_no_band_fits_fails(tmp_path):
    params = json.loads((PARAMS).read_text())
    params["band_hz"] = [f * 2.5 for f in params["band_hz"]]
    path = tmp_path / "high.json"
    path.write_text(json.dumps(params))
    with pytest.raises(LockTimeError, match="LOCK"):
        lock_time(path, 8, tmp_path / "run")


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"band_hz": [1, 2')
    with pytest.raises(LockTimeError):
        lock_time(path, 8, tmp_path / "run")


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(LockTimeError, match="no parameter file"):
        lock_time(tmp_path / "none.json", 8, tmp_path / "run")


def test_bad_ratio_fails(tmp_path):
    with pytest.raises(LockTimeError):
        lock_time(PARAMS, 5, tmp_path)
