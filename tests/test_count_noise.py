import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from embers import calibrate
from embers.studies import count_noise, curvature_rule
from embers.studies.count_noise import Count, NoiseError

ROOT = Path(__file__).resolve().parents[1]
NOISE = ROOT / "design" / "count_noise"
MATCHED = ROOT / "design" / "matched_calibration"


# WINDOWS BY HAND
def white(level):
    return lambda count, f: np.full_like(f, math.sqrt(level))


def test_white_noise_through_one_mean_is_s_over_2t():
    t_cal, level = 5.51e-3, 4e-12
    found = count_noise.variance([Count("M0", "main", None, 0.0, t_cal, 1.0)], white(level), 1e-2, 1e7)
    assert found == pytest.approx(level / (2 * t_cal), rel=0.01)


def test_two_interleaved_counts_of_white_noise_add_their_variances():
    t_cal, level = 5.51e-3, 4e-12
    counts = [Count("A0@96", "aux", 96, 0.0, t_cal, 1.0), Count("A0@116", "aux", 116, t_cal, t_cal, -1.0)]
    assert count_noise.variance(counts, white(level), 1e-2, 1e7) == pytest.approx(level / t_cal, rel=0.01)


def test_slow_noise_cancels_in_the_interleaved_pair():
    t_cal = 5.51e-3
    counts = [Count(str(k), "aux", None, k * t_cal, t_cal, g) for k, g in enumerate((1, -1, -1, 1))]
    slow = count_noise.variance(counts, lambda count, f: 1e-6 / f, 1e-3, 1e7)
    alone = count_noise.variance(counts[:1], lambda count, f: 1e-6 / f, 1e-3, 1e7)
    assert slow < alone / 100


def test_a_band_above_the_windows_fails():
    with pytest.raises(NoiseError, match="knee"):
        count_noise.variance([Count("M0", "main", None, 0.0, 1e-3, 1.0)], white(1.0), 1e6, 1e7)


# FLICKER BY A SECOND ROUTE
# The deck's own 1/f record gives its density from a fit, and the study's propagation of that density
# must give the variance of the same windows taken on the record.
def test_propagation_matches_a_transient_with_1_over_f_noise(tmp_path):
    step = 20e-6
    (tmp_path / "run.sp").write_text("\n".join([
        "1/f noise on VREG", f"vn vreg 0 dc 1.8 trnoise(0 {step:g} 1 1m)", "r1 vreg 0 1k", ".options seed=7",
        ".control", "set num_threads=1", f"tran {step:g} 10 0 {step:g}", "linearize v(vreg)",
        "wrdata wave.txt v(vreg)", ".endc", ".end", ""]))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=600)
    wave = np.loadtxt(tmp_path / "wave.txt")[:, 1] - 1.8
    frequency, density = welch(wave, fs=1 / step, nperseg=2 ** 15)
    chosen = (frequency > 2) & (frequency < 1000)
    exponent, level = np.polyfit(np.log(frequency[chosen]), np.log(density[chosen]), 1)
    assert exponent == pytest.approx(-1.0, abs=0.1)

    t_cal = 5e-3
    gains = (1.0, -1.0, -1.0, 1.0, 0.5)
    counts = [Count(str(k), "aux", None, k * t_cal, t_cal, g) for k, g in enumerate(gains)]
    propagated = count_noise.variance(counts, lambda count, f: np.sqrt(np.exp(level) * f ** exponent), 1 / 10,
                                      1 / (2 * step))
    samples = round(t_cal / step)
    length = samples * len(gains)
    taken = [np.dot(gains, wave[k * length:(k + 1) * length].reshape(len(gains), samples).mean(axis=1))
             for k in range(len(wave) // length)]
    assert math.sqrt(propagated / np.var(taken)) == pytest.approx(1.0, abs=0.2)


# THE ENGINE'S COUNTS
@pytest.fixture(scope="module")
def tt_die():
    data = curvature_rule.load(MATCHED, ROOT / "design" / "calibration", ROOT / "design" / "matching")
    rule = calibrate.read_rule(MATCHED / "rule.toml")
    return next(d for d in curvature_rule.nominal_dies(data.nominal) if d.name == "tt"), rule


def test_a_code_counted_twice_shares_its_sensitivity(tt_die):
    die, rule = tt_die
    data, gains, _ = count_noise.engine_gains(die, rule)
    steps = count_noise.step_counts(data, gains, 5.51e-3)
    first = steps[1][0]
    moved = {s: {c: list(v) for c, v in codes.items()} for s, codes in data.aux.items()}
    moved[1][first.code][0] *= 1 + 1e-6
    engine = calibrate.ENGINES["corrected"]
    options = {"min_t1": 0.0, "min_t2": 0.0, "rule": rule}
    base = engine.calibrate(data, "period", **options).temperature(die.m(80))
    shifted = engine.calibrate(calibrate.Readings(data.t0, data.main, moved, data.sequence), "period",
                               **options).temperature(die.m(80))
    assert (shifted - base) / 1e-6 == pytest.approx(first.gain, rel=1e-3)


def test_the_step_order_is_the_pair_then_the_features_then_the_main_count(tt_die):
    die, rule = tt_die
    data, gains, _ = count_noise.engine_gains(die, rule)
    steps = count_noise.step_counts(data, gains, 1.0)
    assert [c.code for c in steps[0]] == [96, 116, 116, 96, 56, 104, None]
    assert [c.start for c in steps[2]] == [0.0, 1.0, 2.0, 3.0, 4.0]


def test_two_rings_count_each_half_side_by_side(tt_die):
    die, rule = tt_die
    data, gains, _ = count_noise.engine_gains(die, rule)
    pair = count_noise.step_counts(data, gains, 1.0, simultaneous=True)[1]
    assert [(c.ring, c.code, c.start) for c in pair] == [
        ("aux", 96, 0.0), ("aux_second", 116, 0.0), ("aux", 116, 1.0), ("aux_second", 96, 1.0), ("main", None, 2.0)]


# SHIFTED NETLISTS
NETLIST = """.subckt ember_ring_aux EN VBP VBN T[1] T[0] VREG VSS
x0 EN T[1] T[0] VREG VSS ember_nand_en
x[1] T[0] T[1] VBP VBN VREG VSS ember_stage_aux
.ends
.subckt ember_stage_aux A Y VBP VBN VREG VSS
XM4 down VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2.0 W=2.16 nf=2
+ ps=0 m=1
XM1 up VBP VREG VREG sky130_fd_pr__pfet_01v8_lvt L=4.0 W=1.02 nf=1
.ends
"""


def test_the_shift_source_follows_the_continuation_line():
    lines = count_noise.shifted(NETLIST, "ember_stage_aux", "XM4", 0.002).splitlines()
    at = lines.index("vshift shifted_gate VBN dc 0.002")
    assert lines[at - 1] == "+ ps=0 m=1" and lines[at - 2].startswith("XM4 down shifted_gate VSS")


def test_instances_are_counted_in_the_ring():
    assert count_noise.instances(NETLIST, "aux", "ember_stage_aux") == 1


@pytest.mark.parametrize("cell, instance, message", [
    ("ember_stage_aux", "XM9", "no instance XM9"), ("ember_stage_main", "XM1", "no subcircuit ember_stage_main")])
def test_a_missing_device_fails(cell, instance, message):
    with pytest.raises(NoiseError, match=message):
        count_noise.shifted(NETLIST, cell, instance, 0.002)


# SENSITIVITY
def test_the_sensitivity_at_twice_the_shift_agrees():
    rows = count_noise.read_sensitivity(NOISE / count_noise.FILES["sensitivity"])
    check = count_noise.read_sensitivity(NOISE / count_noise.FILES["shift check"])
    assert check
    for twice in check:
        key = (twice["ring"], twice["device"], twice["corner"], twice["temp_c"], twice["code"])
        once = next(r for r in rows if (r["ring"], r["device"], r["corner"], r["temp_c"], r["code"]) == key)
        assert twice["shift_v"] == pytest.approx(2 * once["shift_v"])
        assert count_noise.sensitivity(twice) == pytest.approx(count_noise.sensitivity(once), rel=0.05)


def test_the_sensitivity_by_hand():
    row = {"mhz_low": 10.0, "mhz_high": 10.2, "shift_v": 0.002, "instances": 14}
    assert count_noise.sensitivity(row) == pytest.approx(math.log(1.02) / 0.004 / 14)


# FILES
def test_the_committed_files_read():
    assert count_noise.read_devices(NOISE / count_noise.FILES["devices"])
    assert count_noise.read_vreg_noise(NOISE / count_noise.FILES["vreg"])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        count_noise.read_sensitivity(tmp_path / "sensitivity.csv")


ROW = {"ring": "aux", "device": "starver_n", "corner": "tt", "temp_c": 80, "code": 96, "shift_v": 0.002,
       "instances": 14, "mhz_low": 10.1, "mhz_high": 10.3, "ua": 8.1}


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:2] + [lines[2].replace(",tt,", ",nokit,")] + lines[3:], "which the study has not"),
    (lambda lines: lines[:2] + [lines[2].replace("starver_n", "starver_x")] + lines[3:], "which the study has not"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0] + ",8.1x"] + lines[3:], "holds '8.1x'"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0] + ",nan"] + lines[3:], "holds 'nan'"),
    (lambda lines: lines[:2] + [lines[2].replace(",10.1,", ",-10.1,")] + lines[3:], "not positive"),
    (lambda lines: lines[:2] + [lines[2] + ",1"] + lines[3:], "fields"),
    (lambda lines: [lines[0], lines[1].replace(",ua", "")] + lines[2:], "is not a shift run file"),
    (lambda lines: lines[:2], "is not a shift run file"),
])
def test_a_garbled_file_fails(tmp_path, edit, message):
    path = tmp_path / "sensitivity.csv"
    count_noise.write(path, [ROW, {**ROW, "code": 116}], count_noise.SENSITIVITY_COLUMNS)
    assert count_noise.read_sensitivity(path)[1]["code"] == 116
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(NoiseError, match=message):
        count_noise.read_sensitivity(path)


def test_an_ldo_noise_generator_outside_the_groups_fails():
    with pytest.raises(NoiseError, match="belongs to no group"):
        count_noise.generator_group("onoise.m.x1.xmz9.msky130_fd_pr__nfet_g5v0d10v5")


@pytest.mark.parametrize("name, found", [
    ("onoise_spectrum", None), ("onoise.m.x1.xmn3.msky130_fd_pr__nfet_g5v0d10v5", ("amplifier pair", "whole")),
    ("onoise.m.x1.xmn3.msky130_fd_pr__nfet_g5v0d10v5.1overf", ("amplifier pair", "flicker")),
    ("onoise.m.x1.xmn3.msky130_fd_pr__nfet_g5v0d10v5.id", None),
    ("onoise_q.x1.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf", ("core pnp", "flicker")),
    ("onoise_r.x1.xrt.x0.rend1", ("divider", "whole")),
])
def test_the_ldo_noise_vectors_find_their_group(name, found):
    assert count_noise.generator_group(name) == found


# WORST PICKS
def by_corner(first, second):
    return {"ss": {"reading": {"a": first}}, "ff": {"reading": {"a": second}}}


@pytest.mark.parametrize("first, second, corner", [(1e-4, 4e-4, "ff"), (4e-4, 1e-4, "ss")])
def test_the_worst_corner_is_the_greatest_in_either_order(first, second, corner):
    found, figure = count_noise.worst(by_corner(first, second), "reading")
    assert found == corner and figure == pytest.approx(3 * math.sqrt(4e-4))


# REQUIREMENT
LIMITS = {"value": 10.0, "mismatch slope": 2.0, "resistor slope": 1.5, "noise": 4.0, "line": 0.6}


@pytest.mark.parametrize("line", list(count_noise.LINES))
def test_a_figure_just_past_its_limit_is_refused(line):
    inside = {k: v * 0.999 for k, v in LIMITS.items()}
    assert count_noise.misses(LIMITS, inside) == {}
    past = {**inside, line: LIMITS[line] * 1.001}
    assert list(count_noise.misses(LIMITS, past)) == [line]


@pytest.mark.parametrize("figures, message", [
    ({k: 1.0 for k in list(LIMITS)[1:]}, "must name exactly"),
    ({**LIMITS, "noise": "4 uV"}, "not a magnitude"),
    ({**LIMITS, "noise": math.nan}, "not a magnitude"),
    ({**LIMITS, "noise": -1.0}, "not a magnitude"),
])
def test_a_missing_or_garbled_figure_fails(figures, message):
    with pytest.raises(NoiseError, match=message):
        count_noise.misses(LIMITS, figures)


def test_the_share_closes_the_budget():
    each = count_noise.share([1.0, 0.35], [0.2])
    assert 1.35 + 2 * each + math.sqrt(0.2 ** 2 + 3 * each ** 2) == pytest.approx(2.0)


def test_no_share_where_the_kept_lines_fill_the_budget():
    assert count_noise.share([1.9], [0.2]) is None


def test_the_committed_requirement_reads():
    assert set(count_noise.read_requirement(NOISE / count_noise.FILES["requirement"])) == set(count_noise.LINES)


@pytest.mark.parametrize("text, message", [
    ("[limits]\nvalue = 1.0\n", "positive limit"), ("[limits\n", "not TOML"),
    ('[limits]\nvalue = 1.0\n"mismatch slope" = 1.0\n"resistor slope" = 1.0\nnoise = 1.0\nline = -1.0\n',
     "positive limit"),
])
def test_a_garbled_requirement_fails(tmp_path, text, message):
    path = tmp_path / "requirement.toml"
    path.write_text(text)
    with pytest.raises(NoiseError, match=message):
        count_noise.read_requirement(path)
