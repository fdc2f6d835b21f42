import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ring_freq" / "summary.py"
CASES = ROOT / "tests" / "cases" / "ring_summary"


def summary(extracted, schematic="values.csv"):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / extracted), str(CASES / schematic)],
                          capture_output=True, text=True)


def test_slope_has_the_sign_of_each_ring():
    result = summary("values.csv")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "| main | tt | extracted | 300.0 | 240.0 | -1000 | 0.800 | 40.0 | 38.0 |" in lines
    assert "| aux | ff_hot | schematic | 50.0 | 60.0 | 167 | 1.200 | 10.0 | 12.0 |" in lines


def test_missing_value_fails():
    result = summary("missing.csv")
    assert result.returncode != 0
    assert "no value" in result.stderr


def test_garbled_line_fails():
    result = summary("values.csv", "garbled.csv")
    assert result.returncode != 0
    assert "line 5" in result.stderr


def test_absent_file_fails():
    assert summary("absent.csv").returncode != 0
