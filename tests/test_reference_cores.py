import math
from pathlib import Path

import numpy as np
import pytest

from embers.studies import reference_cores as rc
from embers.studies.reference_cores import Case, CoreError

CASES = Path(__file__).resolve().parent / "cases" / "reference_cores"


# FILES
def test_a_hand_written_file_reads_back():
    found = rc.read(CASES / "cores.csv")
    assert found[Case("present", "tt", "nominal", 0)][50] == pytest.approx((1.2081069232, 4.774486e-07))
    assert sorted(found[Case("present_dem", "tt", "nominal", 1001, 2)]) == list(rc.TEMPS)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(CoreError, match="cannot read"):
        rc.read(tmp_path / "cores.csv")


def test_a_garbled_line_fails():
    with pytest.raises(CoreError, match="line 5 is garbled"):
        rc.read(CASES / "garbled.csv")


def test_a_missing_column_fails():
    with pytest.raises(CoreError, match="is not a file of reference cores"):
        rc.read(CASES / "missing_column.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines + [lines[3]], "repeats present_tt_typical at 27 C"),
    (lambda lines: lines[:4] + lines[5:], "at 3 of the 4 temperatures"),
    (lambda lines: lines[:2] + [lines[2].replace(",all,", ",fets,")] + lines[3:], "cannot have"),
    (lambda lines: lines[:2] + [lines[2].replace("1.2083378539", "3.4")] + lines[3:], "cannot have"),
    (lambda lines: lines[:2] + [lines[2] + ",1"] + lines[3:], "has 10 fields"),
])
def test_a_file_that_cannot_be_fails(tmp_path, edit, message):
    path = tmp_path / "cores.csv"
    path.write_text("\n".join(edit((CASES / "cores.csv").read_text().splitlines())) + "\n")
    with pytest.raises(CoreError, match=message):
        rc.read(path)


def test_written_rows_read_back(tmp_path):
    case = Case("mos_scm", "ff", "nominal", 0)
    rows = [(case, temp, 1.35 + 1e-5 * temp, 2.5e-7) for temp in rc.TEMPS]
    rc.write(tmp_path / "cores.csv", rows)
    assert rc.read(tmp_path / "cores.csv")[case][80] == pytest.approx((1.3508, 2.5e-7))


def test_the_noise_file_reads_back_and_refuses_falling_frequencies():
    frequency, density = rc.read_noise(CASES / "noise.csv")["present"][rc.PRIMARY]
    assert list(frequency) == [1e-3, 1e-2, 1e-1]
    assert density[2] == pytest.approx(4e-10)
    with pytest.raises(CoreError, match="line 4 holds a density"):
        rc.read_noise(CASES / "noise_falling.csv")


def test_a_core_without_its_check_run_fails(tmp_path):
    path = tmp_path / "noise.csv"
    path.write_text("\n".join((CASES / "noise.csv").read_text().splitlines()[:5]) + "\n")
    with pytest.raises(CoreError, match="holds present at 1 of the 2 tolerances"):
        rc.read_noise(path)


@pytest.mark.parametrize("order", [("quiet", "loud"), ("loud", "quiet")])
def test_the_least_converged_core_is_found_in_either_order(order):
    frequency = np.logspace(-3, 3, 61)
    moved = {"quiet": 1.01, "loud": 1.21}
    densities = {name: {rc.PRIMARY: (frequency, np.full(61, 1e-12)),
                        rc.CHECK: (frequency, np.full(61, 1e-12 * moved[name]))} for name in order}
    name, change = rc.unconverged(densities)
    assert name == "loud"
    assert change == pytest.approx(0.1)


def test_the_offsets_file_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "offsets.csv"
    rc.write_offsets(path, [(1001, 0, "XMP1", 7.7e-5), (1001, 1, "XMP1", 7.7e-5)])
    assert rc.read_offsets(path)[(1001, 1)]["XMP1"] == pytest.approx(7.7e-5)
    path.write_text(path.read_text().replace("1001,1,", "1001,one,"))
    with pytest.raises(CoreError, match="line 4 is garbled"):
        rc.read_offsets(path)


# PICKS
@pytest.mark.parametrize("figures", [{"pnp_stacked": 978.0, "pnp_one_type": 3756.0},
                                     {"pnp_one_type": 3756.0, "pnp_stacked": 978.0}])
def test_the_least_figure_is_picked_in_either_order(figures):
    assert rc.least(figures) == "pnp_stacked"


@pytest.mark.parametrize("figures", [{"ss": -24.8, "ff": 13.2}, {"ff": 13.2, "ss": -24.8}])
def test_the_worst_figure_is_the_largest_in_size_in_either_order(figures):
    assert rc.worst(figures) == "ss"


def test_equal_figures_go_to_the_name_first_in_sorted_order():
    assert rc.least({"b": 1.0, "a": 1.0}) == "a"
    assert rc.worst({"b": -2.0, "a": 2.0}) == "a"


# SLOPE AND BOW
def test_slope_against_a_hand_calculation():
    assert rc.slope({20: 1.200, 50: 1.203, 80: 1.206}) == pytest.approx(0.006 / 60 / 1.203 * 1e6)


def test_slope_takes_its_middle_between_the_temperatures_run():
    assert rc.slope({20: 1.00, 80: 1.06}) == pytest.approx(0.06 / 60 / 1.03 * 1e6)


def test_slope_needs_both_ends():
    with pytest.raises(CoreError, match="needs VREF at 20 and 80 C"):
        rc.slope({20: 1.2, 50: 1.2})


def test_bow_against_a_hand_calculation():
    assert rc.bow({20: 1.200, 50: 1.2036, 80: 1.204}) == pytest.approx((1.2036 - 1.202) / 1.2036 * 1e6)


# NOISE WINDOW
def test_the_weight_at_a_point_of_each_side():
    assert rc.weight([0.5 / 1e-3], 1e-3)[0] == pytest.approx(4 / math.pi ** 2)
    assert rc.weight([3 / 1e-3], 1e-3)[0] == pytest.approx(1 / (2 * 9 * math.pi ** 2))


@pytest.mark.parametrize("window", [rc.T_CAL, rc.T_W])
def test_white_noise_through_a_mean_has_variance_s_over_2t(window):
    density = 4e-12
    frequency = np.logspace(math.log10(1e-4 / window), math.log10(1e4 / window), 8001)
    found = rc.window_noise(frequency, np.full(frequency.size, density), window)
    assert found == pytest.approx(math.sqrt(density / (2 * window)), rel=2e-3)


def test_a_negative_density_fails():
    with pytest.raises(CoreError, match="not negative"):
        rc.window_noise([1.0, 2.0], [1e-12, -1e-12], rc.T_CAL)


# CORES
LINES = ("XMP1 c1 pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=20.0 W=64.0 nf=1 m=1",
         "XMP2 c2 pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=20.0 W=64.0 nf=1 m=1",
         "XMP3 c3 pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=20.0 W=64.0 nf=1 m=1",
         "XMP4 c4 pg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=20.0 W=64.0 nf=1 m=1",
         "XQ2 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24 mult=24",
         "XCF VREF fb sky130_fd_pr__cap_mim_m3_1 W=19.5 L=19.5 MF=1 m=1")


def test_a_rotation_moves_only_the_mirror_drains():
    turned = rc.rotated(LINES, 1)
    assert [line.split()[:2] for line in turned[:4]] == [["XMP1", "c2"], ["XMP2", "c3"], ["XMP3", "c4"], ["XMP4", "c1"]]
    assert turned[4:] == LINES[4:]
    assert rc.rotated(LINES, 4) == tuple(" ".join(line.split()) for line in LINES)


def test_areas_of_hand_written_lines():
    assert rc.areas(rc.Core("hand", LINES)) == (pytest.approx(4 * 64 * 20), pytest.approx(19.5 ** 2), 24)


def test_the_present_core_comes_from_the_ldo(ldo_netlist):
    core = rc.Core("present", rc.present(ldo_netlist))
    assert [line.split()[0] for line in core.lines] == list(rc.PRESENT)
    gate = 4 * 64 * 20 + 4 * 4 * 1 + 2 * 40 * 16 + 10 * 2 + 0.42 * 20 + 5 * 8 + 2 * 0.42 * 1 + 10 * 2 + 1 * 8
    assert rc.areas(core) == (pytest.approx(gate), 0.0, 27)


def test_a_netlist_without_the_ldo_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(CoreError, match="holds no ember_ldo"):
        rc.present(path)


def test_a_group_draw_zeroes_the_other_groups_only():
    deck = rc.temperature_deck(rc.Core("hand", LINES[:4]), Case("hand", "tt", "nominal", 1001, 0, "pnp"))
    zeroed = {line.split()[1].split("=")[0] for line in deck.splitlines() if line.startswith(".param sw_mm")}
    assert zeroed == set(rc.GROUPS["mos"] + rc.GROUPS["resistors"])


# RUN LOGS
LOG = "\n".join(["vref_20 = 1.2083378539e+00", "iq_20 = 4.3327058166e-07", "vref_27 = 1.2082970176e+00",
                 "iq_27 = 4.4356114896e-07", "vref_50 = 1.2081069232e+00", "iq_50 = 4.7744859936e-07",
                 "vref_80 = 1.2078792837e+00", "iq_80 = 5.2185733110e-07",
                 "offset_xmp1 = 7.7367229586e-05"])


def test_a_run_log_gives_every_temperature_and_the_offsets():
    points, offsets = rc.temperature_result(LOG, "run")
    assert points[80] == pytest.approx((1.2078792837, 5.2185733110e-07))
    assert offsets == {"XMP1": pytest.approx(7.7367229586e-05)}


def test_a_run_log_short_of_a_temperature_fails():
    with pytest.raises(CoreError, match="no VREF or supply current at 50 C"):
        rc.temperature_result(LOG.replace("iq_50", "iq_5x"), "run")


def test_a_moved_offset_is_found():
    offsets = {(seed, r): {device: 1e-4 for device in rc.WATCHED} for seed in rc.SEEDS for r in range(4)}
    assert rc.offsets_kept(offsets, 4) == 0.0
    offsets[(1007, 3)]["XMN2"] = 1.5e-4
    assert rc.offsets_kept(offsets, 4) == pytest.approx(5e-5)


# REPORT
def synthetic(folder, quiet):
    """A full set of files for report(): VREF linear in T with a slope of its own for each case, white
    noise whose level puts the variant quiet quietest, and offsets that stay with their devices."""
    cases = []
    for name in (rc.PRESENT_CORE, quiet, rc.MOS_CORE):
        cases += rc.cases(name) + rc.groups(name)
    cases += rc.rotations(rc.DEM_CORE, len(rc.MIRROR))
    cases += [rc.nominal(name) for name in rc.VARIANTS if name != quiet]
    rows = []
    for case in cases:
        tilt = {"ss": -24.0, "ff": 13.0}.get(case.corner, 0.0) + (case.seed % 7 - 3 if case.seed else 0) + case.rotation
        rows += [(case, t, 1.2 * (1 + tilt * 1e-6 * (t - 50)), 4e-7) for t in rc.TEMPS]
    rc.write(folder / "cores.csv", rows)
    frequency = np.logspace(-3, 8, 111)
    levels = {name: (1e-12 if name == quiet else 1e-10) for name in (rc.PRESENT_CORE, rc.MOS_CORE, *rc.VARIANTS)}
    rc.write_noise(folder / "noise.csv", {name: {reltol: (frequency, np.full(frequency.size, level))
                                                 for reltol in rc.NOISE_TOLERANCES} for name, level in levels.items()})
    rc.write_offsets(folder / "offsets.csv", [(seed, r, device, 1e-4) for seed in rc.SEEDS for r in range(4)
                                              for device in rc.WATCHED])
    rc.write_areas(folder / "areas.csv", {name: (100.0, 0.0, 1) for name in
                                          (rc.PRESENT_CORE, rc.DEM_CORE, rc.MOS_CORE, *rc.VARIANTS)})
    return folder / "cores.csv"


@pytest.mark.parametrize("quiet", ["pnp_stacked", "pnp_one_type"])
def test_the_report_runs_the_quietest_variant_everywhere(tmp_path, quiet):
    text = rc.report(synthetic(tmp_path, quiet))
    assert f"here {quiet}." in text
    assert f"| {quiet} | 1.2000 | 1.5000 |" in text
    assert "- present: -24.00 ppm/K at ss." in text


def test_the_report_refuses_a_missing_noise_file(tmp_path):
    path = synthetic(tmp_path, "pnp_stacked")
    (tmp_path / "noise.csv").unlink()
    with pytest.raises(CoreError, match="cannot read"):
        rc.report(path)
