"""Instance count of a model through nested cells"""

import subprocess
import sys
from pathlib import Path

import pytest

from count_instances import NetlistError, count, read_subcircuits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "count_instances.py"


def nested():
    return read_subcircuits((CASES / "count_nested.spice").read_text())


def test_nested_cells_are_expanded():
    # one direct resistor and three runs of two
    assert count(nested(), "divider", "rppd") == 7


def test_leaf_cell_alone():
    assert count(nested(), "unit_run", "rppd") == 2


def test_other_models_are_not_counted():
    assert count(nested(), "divider", "sg13_lv_nmos") == 1
    assert count(nested(), "divider", "cap_cmim") == 1


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        count(nested(), "string", "rppd")


def test_unclosed_cell_fails():
    with pytest.raises(NetlistError, match="never closed"):
        read_subcircuits((CASES / "count_unclosed.spice").read_text())


def test_command_prints_the_figure():
    result = subprocess.run([sys.executable, str(SCRIPT), "divider", "rppd", str(CASES / "count_nested.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "rppd_instances = 7" in result.stdout


def test_command_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "divider", "rppd", str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "_instances" not in result.stdout
