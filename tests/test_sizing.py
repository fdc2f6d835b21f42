import os
import re
import subprocess
from pathlib import Path

import pytest

from embers import sizing
from embers.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "design" / "sizing.toml"


def test_committed_sizes_read():
    sizes = sizing.read(SIZING)
    assert sizes["kit"] == "sky130A"
    assert sizes["main"]["stages"] == 15
    assert sizes["aux"]["starver_p"] == {"model": "pfet_01v8_lvt", "nf": 1, "w": 1.0, "l": 2.0}


def test_missing_file_fails():
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.read(CASES / "sizing_absent.toml")


@pytest.mark.parametrize("case, message", [
    ("sizing_garbled.toml", "not valid TOML"),
    ("sizing_truncated.toml", r"\[main\] starver_p is missing"),
    ("sizing_unknown_device.toml", "no device pfet_01v8_fast"),
    ("sizing_nokit.toml", "kit nokit has no device models"),
    ("sizing_even_stages.toml", "odd whole number"),
    ("sizing_no_width.toml", "positive w"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read(CASES / case)


def test_cli_fails_on_bad_file(tmp_path, capsys):
    assert main(["tcl", str(CASES / "sizing_nokit.toml"), "-o", str(tmp_path / "s.tcl")]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "s.tcl").exists()


def test_tcl_carries_every_size():
    text = sizing.tcl(sizing.read(SIZING))
    assert "set ember(aux,starver_n,w) 8.0" in text
    assert "set ember(aux,starver_n,nf) 2" in text
    assert "set ember(main,stages) 15" in text


def test_netlist_has_numeric_sizes(tmp_path):
    tcl = tmp_path / "sizing.tcl"
    assert main(["tcl", str(SIZING), "-o", str(tcl)]) == 0
    (tmp_path / ".xschem").mkdir()
    env = dict(os.environ, HOME=str(tmp_path), PDK=os.environ.get("PDK", "sky130A"))
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", f"set undo_type memory; source {tcl}", "-o", str(tmp_path), "-N", "stage.spice",
         str(ROOT / "xschem" / "ember_stage_aux.sch")],
        check=True, env=env, capture_output=True)
    devices = re.findall(r"^(XM\d) .* sky130_fd_pr__(\S+) L=(\S+) W=(\S+) nf=(\S+)",
                         (tmp_path / "stage.spice").read_text(), re.M)
    assert ("XM1", "pfet_01v8_lvt", "2.0", "1.0", "1") in devices
    assert ("XM4", "nfet_01v8", "1.0", "8.0", "2") in devices
