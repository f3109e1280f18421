import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase_spacing_corners | at most 3 | 0.41 | deg | ff_rc_high | 0.41 | 0.41 | met on the schematic |
| phase_spacing_corners | at most 3 | 3.70 | deg | ss_cold | 3.70 | 3.70 | missed on the schematic |
| bb_offset | at most 20 |  | ps |  |  |  | not measured |
"""


# crossing corners
def test_config_corners():
    corners = {entry["name"]: entry for entry in tomllib.loads(crossings.config_text())["corner"]}
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40,
                                  "res": "high", "cap": "high"}
    assert corners["ff_hot_low"]["temp"] == 105 and corners["ff_hot_low"]["vdd"] == 1.71
    assert corners["ss_rc_low"]["process"] == "ss" and corners["ss_rc_low"]["res"] == "low"
    assert corners["ff_rc_high"]["process"] == "ff" and corners["ff_rc_high"]["cap"] == "high"


def test_config_validates(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    config = tmp_path / "crossings.toml"
    config.write_text(crossings.config_text())
    result = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# table rows at one corner
def test_rows_of_one_corner():
    header, rows = crossings.table_rows(TABLE, "ss_cold")
    assert len(rows) == 1
    assert rows[0][header.index("Worst")] == "3.70"
    assert rows[0][header.index("Status")] == "missed on the schematic"
    header, rows = crossings.table_rows(TABLE, "ff_rc_high")
    assert rows[0][header.index("Worst")] == "0.41"


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        crossings.table_rows("no table here\n", "ss_cold")
    with pytest.raises(ValueError):
        crossings.table_rows(TABLE + "| cut | row |\n", "ss_cold")
