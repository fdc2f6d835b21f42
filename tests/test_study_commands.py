import pytest

from embers.__main__ import main

# Each study command on the committed data, with the headings its note quotes. optimise --benchmark
# adds a grid search of about two minutes and stays out.
STUDIES = [
    (["calibration-study"], "## Sensitivities of the ratio engine"),
    (["correction-study"], "## Starver slips through the chosen rule, tt"),
    (["matching-study"], "## Process against mismatch"),
    (["matched-calibration-study"], "## The budget at 80 C"),
    (["compare"], "Flat points as |V_GS| in volts"),
    (["ldo"], "Quiescent current by part at no load"),
    (["optimise"], "## Capacitance fit"),
    (["main-ring-study"], "## Bend over mismatch draws"),
    (["joint-calibration-study"], "## VREG's causes"),
    (["reference-cores-study"], "### Dynamic element matching of the PTAT mirror"),
]


@pytest.mark.parametrize("argv, heading", STUDIES, ids=[argv[0] for argv, _ in STUDIES])
def test_study_command_prints_its_tables(capsys, argv, heading):
    assert main(argv) == 0
    out = capsys.readouterr().out
    assert heading in out
    assert "|---|" in out


def test_noise_study_prints_its_tables(capsys, ldo_netlist):
    assert main(["noise-study", "--ldo-netlist", str(ldo_netlist)]) == 0
    out = capsys.readouterr().out
    assert "## The reference cores against the requirement" in out
    assert "|---|" in out


def test_noise_study_without_the_ldo_netlist_fails(capsys, tmp_path):
    assert main(["noise-study", "--ldo-netlist", str(tmp_path / "ember_ldo.spice")]) == 1
    assert capsys.readouterr().err.startswith("embers: cannot read")


def test_study_command_on_a_missing_folder_fails(capsys, tmp_path):
    assert main(["correction-study", "--calibration", str(tmp_path / "missing")]) == 1
    assert capsys.readouterr().err.startswith("embers: ")


def test_joint_study_without_its_ldo_draws_fails(capsys, tmp_path):
    assert main(["joint-calibration-study", "--joint", str(tmp_path / "missing")]) == 1
    assert capsys.readouterr().err.startswith("embers: cannot read")
