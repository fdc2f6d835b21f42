import os
import re
import subprocess
from pathlib import Path

import pytest

from embers import sizing
from embers.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "design" / "sizing.toml"


def test_committed_sizes_read():
    sizes = sizing.read(SIZING)
    assert sizes["kit"] == "sky130A"
    assert sizes["main"]["stages"] == 21
    assert sizes["aux"]["starver_p"]["model"] == "pfet_01v8_lvt"
    assert 0 < sizes["aux"]["bias"]["vbiasn"] < sizes["aux"]["bias"]["vbiasp"] < 1.8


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
    sizes = sizing.read(SIZING)
    text = sizing.tcl(sizes)
    assert f"set ember(aux,starver_n,w) {sizes['aux']['starver_n']['w']}" in text
    assert f"set ember(aux,starver_n,nf) {sizes['aux']['starver_n']['nf']}" in text
    assert f"set ember(aux,bias,vbiasn) {sizes['aux']['bias']['vbiasn']}" in text
    assert "set ember(main,stages) 21" in text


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
    aux = sizing.read(SIZING)["aux"]
    for name, key in (("XM1", "starver_p"), ("XM4", "starver_n")):
        d = aux[key]
        assert (name, d["model"], str(d["l"]), str(d["w"]), str(d["nf"])) in devices


def test_missing_bias_fails(tmp_path):
    edited = tmp_path / "sizing.toml"
    edited.write_text(SIZING.read_text().split("\n[aux.bias]")[0])
    with pytest.raises(sizing.SizingError, match=r"no \[aux.bias\]"):
        sizing.read(edited)


@pytest.mark.parametrize("value", ["1.8", "0", "-0.2", '"0.7"'])
def test_bias_out_of_range_fails(tmp_path, value):
    edited = tmp_path / "sizing.toml"
    text = SIZING.read_text()
    head, tail = text.split("vbiasn = ")
    edited.write_text(head + "vbiasn = " + value + "\n" + tail.split("\n", 1)[1])
    with pytest.raises(sizing.SizingError, match="vbiasn must be a voltage"):
        sizing.read(edited)


def test_ring_bench_biases_follow_the_sizes():
    bias = sizing.read(SIZING)["aux"]["bias"]
    deck = (ROOT / "benches" / "ring_freq" / "ring_freq.sp").read_text()
    assert re.search(rf"^vbp vbp 0 {bias['vbiasp']:.3f}$", deck, re.M)
    assert re.search(rf"^vbn vbn 0 {bias['vbiasn']:.3f}$", deck, re.M)
