import statistics

import pytest

from embers.studies import die_tables, vreg_draws
from embers.studies.vreg_draws import Draw, VregError

DRAWS = (Draw("tt", "nominal", 501, "seed201"), Draw("ss", "high", 741, "ss_seed321"),
              Draw("fs", "nominal", 0, ""))


def written(path, volts=1.8):
    rows = [(d, t, volts + 1e-4 * k) for k, d in enumerate(DRAWS) for t in vreg_draws.TEMPS]
    vreg_draws.write(path, rows)
    return path


def test_a_file_reads_back(tmp_path):
    found = vreg_draws.read(written(tmp_path / "draws.csv"))
    assert list(found) == ["tt_seed501", "ss_high_seed741", "fs_typical"]
    assert found["ss_high_seed741"][1][75] == pytest.approx(1.8001)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(VregError, match="cannot read"):
        vreg_draws.read(tmp_path / "draws.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "is not a file of LDO draws"),
    (lambda lines: lines[:1] + lines[2:], "is not a file of LDO draws"),
    (lambda lines: lines[:2] + [lines[2].replace("1.8", "1.8x")] + lines[3:], "garbled"),
    (lambda lines: lines[:2] + [lines[2] + ",1"] + lines[3:], "has 8 fields"),
    (lambda lines: lines[:2] + [lines[2].replace("tt,nominal", "ss,nominal")] + lines[3:], "cannot be"),
    (lambda lines: lines[:2] + [lines[2].replace("1.800000000", "3.400000000")] + lines[3:], "cannot be"),
    (lambda lines: lines[:2] + lines[3:], "at 12 of the 13"),
    (lambda lines: lines + [lines[2]], "repeats"),
    (lambda lines: lines[:2], "is not a file of LDO draws"),
])
def test_a_garbled_file_fails(tmp_path, edit, message):
    path = written(tmp_path / "draws.csv")
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(VregError, match=message):
        vreg_draws.read(path)


def test_a_vreg_just_under_vin_reads_as_measured(tmp_path):
    found = vreg_draws.read(written(tmp_path / "draws.csv", volts=3.29))
    assert found["tt_seed501"][1][20] == pytest.approx(3.29)


def test_each_draw_takes_a_seed_of_its_kind():
    assert vreg_draws.kind(Draw("tt", "nominal", 501, "seed201")) == "training"
    assert vreg_draws.kind(Draw("fs", "nominal", 681, "fs_seed381")) == "unseen"
    assert vreg_draws.kind(Draw("ff", "low", 761, "ff_seed341")) == ("ff", "low")
    with pytest.raises(VregError, match="outside its passive level's range"):
        vreg_draws.kind(Draw("ff", "low", 741, "ff_seed341"))
    with pytest.raises(VregError, match="outside its corner's ranges"):
        vreg_draws.kind(Draw("tt", "nominal", 521, "seed201"))


def test_more_ring_draws_than_ldo_seeds_fail():
    with pytest.raises(VregError, match="has 8 LDO seeds for 9 ring draws"):
        vreg_draws.paired("ss", "high", tuple(range(741, 749)), tuple(range(301, 310)))


def test_no_seed_repeats_across_kinds():
    seeds = [s for group in (vreg_draws.TRAINING_SEEDS, vreg_draws.UNSEEN_SEEDS, vreg_draws.PASSIVE_SEEDS)
             for found in group.values() for s in found]
    assert len(seeds) == len(set(seeds))


# FALSE SOLUTION
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the 10 mV VIN sweep of ldo_temp's method lands fs_seed697 on a false DC "
                          "solution at 75 C, VREG 3.296 V with two reference nodes near -2.6e7 V")
def test_the_sweep_at_75_c_finds_the_regulating_solution(tmp_path, ldo_netlist):
    draw = Draw("fs", "nominal", 697, "fs_seed397")
    found = vreg_draws.run({draw.name: vreg_draws.deck(draw, ldo_netlist, (75,))}, tmp_path, 1)
    assert die_tables.off_band(found[draw.name]) is None


# SPREADS
def linear(volts, ppm_per_k):
    return {t: volts * (1 + ppm_per_k * 1e-6 * (t - 50)) for t in vreg_draws.TEMPS}


def spread_draws(high_ppm, low_ppm):
    found = {}
    for seed, (volts, slope) in zip((601, 602, 603), ((1.79, -10.0), (1.80, 0.0), (1.81, 10.0))):
        draw = Draw("tt", "nominal", seed, f"seed{seed}")
        found[draw.name] = (draw, linear(volts, slope))
    for level, slope in (("high", high_ppm), ("low", low_ppm)):
        draw = Draw("tt", level, 0, "")
        found[draw.name] = (draw, linear(1.8, slope))
    return found


@pytest.mark.parametrize("high, low", [(-6.6, 2.3), (2.3, -6.6)])
def test_spreads_by_hand_with_the_larger_resistor_slope_in_either_order(high, low):
    found = vreg_draws.spreads(spread_draws(high, low))
    assert found["value"] == pytest.approx(3 * statistics.stdev([1790.4475, 1800.0, 1809.5475]))
    assert found["mismatch slope"] == pytest.approx(30.0, rel=0.01)
    assert found["resistor slope"] == pytest.approx(6.6, rel=1e-6)


def test_spreads_need_two_unseen_draws_and_both_resistor_corners():
    found = spread_draws(-6.6, 2.3)
    with pytest.raises(VregError, match="give no spread"):
        vreg_draws.spreads({k: v for k, v in found.items() if k not in ("tt_seed601", "tt_seed602")})
    with pytest.raises(VregError, match="no draw without mismatch at tt with low passives"):
        vreg_draws.spreads({k: v for k, v in found.items() if k != "tt_low_typical"})
