import csv
import math
import statistics
from pathlib import Path

import pytest

from embers import aux_search, auxiliary, ring_data, sizing
from embers.ring_data import DataError, Record
from embers.studies import aux_matching

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "matching"
DRAWS = ROOT / "design" / "matching"
PAIR = (104, 124)


# DEVICE GROUPS
def frozen_lines(text):
    return {line.split()[0]: "mult=1e+12" in line for line in text.splitlines() if line.startswith("XM")}


def test_only_the_drawn_group_keeps_its_offsets():
    text = (CASES / "stage.spice").read_text()
    assert frozen_lines(aux_search.group_netlist(text, "aux", ("starver_p",))) == {
        "XM1": False, "XM2": True, "XM3": True, "XM4": True}
    assert frozen_lines(aux_search.group_netlist(text, "aux", ("starver_n", "inverters"))) == {
        "XM1": True, "XM2": False, "XM3": False, "XM4": False}


def test_every_main_ring_device_is_the_main_group():
    text = (CASES / "stage.spice").read_text()
    assert not any(frozen_lines(aux_search.group_netlist(text, "main", ("main",))).values())
    assert all(frozen_lines(aux_search.group_netlist(text, "main", ("starver_p",))).values())


def test_an_unknown_group_fails():
    with pytest.raises(aux_search.MatchingError, match="no device group 'nokit'"):
        aux_search.group_netlist((CASES / "stage.spice").read_text(), "aux", ("nokit",))


def test_a_device_without_mult_fails():
    text = (CASES / "stage.spice").read_text().replace("mult=1 m=1\nXM3", "m=1\nXM3")
    with pytest.raises(aux_search.MatchingError, match="holds no mult=1"):
        aux_search.group_netlist(text, "aux", ("starver_p",))


def test_a_netlist_without_kit_devices_fails():
    with pytest.raises(aux_search.MatchingError, match="holds no kit device"):
        aux_search.group_netlist(".subckt empty a b\n.ends\n", "aux", ("starver_p",))


# CONTRIBUTIONS
@pytest.mark.parametrize("spreads, group", [({"starver_p": 0.3, "inverters": 0.4}, "inverters"),
                                            ({"starver_p": 0.4, "inverters": 0.3}, "starver_p")])
def test_the_largest_share_is_picked_in_either_order(spreads, group):
    found, share = aux_matching.dominant(spreads)
    assert found == group and share == pytest.approx(0.16 / 0.25)


@pytest.mark.parametrize("spreads", [{}, {"starver_p": 0.0, "inverters": 0.0}, {"starver_p": math.nan},
                                     {"starver_p": -0.1}])
def test_shares_of_bad_spreads_fail(spreads):
    with pytest.raises(aux_search.MatchingError):
        aux_matching.shares(spreads)


def test_process_to_mismatch_of_a_known_feature():
    corners = {"tt": 0.0, "ss": 0.2, "ff": -0.4, "sf": 0.1, "fs": 0.05}
    draws = [1.0 - 0.01, 1.0, 1.0 + 0.01]
    assert aux_matching.process_to_mismatch(corners, draws) == pytest.approx(0.6 / 0.01)


@pytest.mark.parametrize("corners, draws, message", [
    ({"tt": 0.0, "ss": 0.1, "ff": 0.2, "sf": 0.3}, [0.0, 1.0, 2.0], "no value at fs"),
    ({c: 0.1 * k for k, c in enumerate(ring_data.CORNERS)}, [0.0, 1.0], "2 draws"),
    ({c: 0.1 * k for k, c in enumerate(ring_data.CORNERS)}, [1.0, 1.0, 1.0], "does not move"),
])
def test_process_to_mismatch_without_its_inputs_fails(corners, draws, message):
    with pytest.raises(aux_search.MatchingError, match=message):
        aux_matching.process_to_mismatch(corners, draws)


# INTERNAL NODE
def test_node_shares_add_the_landed_wiring():
    shares = aux_search.node_shares({"up": 0.82, "down": 1.32, "load": 2.89})
    assert shares["up"] == pytest.approx(1.0 / 4.0)
    assert shares["down"] == pytest.approx(1.5 / 4.0)


# UNSTARVED SHARE
def test_unstarved_share_is_the_period_ratio():
    assert aux_search.unstarved(10.0, 100.0) == pytest.approx(0.1)
    assert aux_search.unstarved(10.0, 10.0) == 1.0


@pytest.mark.parametrize("mhz, full_on", [(0.0, 10.0), (10.0, -1.0), (10.0, 9.99)])
def test_unstarved_share_of_bad_frequencies_fails(mhz, full_on):
    with pytest.raises(aux_search.MatchingError):
        aux_search.unstarved(mhz, full_on)


# DRAW FILES
def records_of(variant, scale=1.0, drop=None):
    found = []
    for temp, code in [(25, c) for c in aux_search.codes(PAIR)] + [(60, c) for c in PAIR]:
        if (temp, code) != drop:
            found.append(Record("aux", variant, temp, code, 0.8, 0.8, 1.0, scale * (10 + code / 10 + temp / 100), 8.0))
    found.append(Record("main", variant, 25, None, 0.8, 0.8, 1.0, 300.0 * scale, 20.0))
    return found


def test_quantities_of_a_draw_by_hand():
    values = aux_search.quantities(records_of("seed1"), PAIR)["seed1"]
    assert values["pair"] == pytest.approx(math.log((10 + 12.4 + 0.25) / (10 + 10.4 + 0.25)))
    assert values["far"] == pytest.approx(math.log((10 + 10.4 + 0.25) / (10 + 6.4 + 0.25)))
    assert values["main"] == pytest.approx(math.log(300.0 / (10 + 10.4 + 0.25)))


def test_a_draw_without_a_run_fails():
    with pytest.raises(aux_search.MatchingError, match="no auxiliary run at 60 C, code 124"):
        aux_search.quantities(records_of("seed1", drop=(60, 124)), PAIR)


def test_a_draw_with_a_run_twice_fails():
    with pytest.raises(aux_search.MatchingError, match="two aux runs"):
        aux_search.quantities(records_of("seed1") + records_of("seed1")[:1], PAIR)


def test_a_missing_draw_file_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        aux_search.read_draws(tmp_path, "landed", "all")


def test_a_garbled_draw_file_fails(tmp_path):
    text = (DRAWS / "landed_all.csv").read_text().splitlines()
    text[4] = text[4].replace(",25,", ",warm,")
    (tmp_path / "landed_all.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(DataError, match="line 5 is garbled"):
        aux_search.read_draws(tmp_path, "landed", "all")


# COMMITTED DRAWS
def listed_a0(path, corner_prefix, code):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    return [math.log(float(r["mhz"])) for r in rows
            if r["ring"] == "aux" and r["variant"].startswith(corner_prefix) and r["temp_c"] == "25"
            and r["code"] == str(code)]


def test_spread_of_a0_at_tt_by_a_second_route():
    listed = listed_a0(DRAWS / "landed_all.csv", "seed", PAIR[0])
    assert len(listed) == 24
    mean = sum(listed) / len(listed)
    by_hand = math.sqrt(sum((x - mean) ** 2 for x in listed) / (len(listed) - 1))
    values = aux_search.corner_values(aux_search.quantities(aux_search.read_draws(DRAWS, "landed", "all"), PAIR), "tt")
    assert aux_search.spread(values, f"lnA0@{PAIR[0]}") == pytest.approx(by_hand, rel=1e-12)
    assert by_hand == pytest.approx(statistics.stdev(listed), rel=1e-12)
    assert round(100 * by_hand, 3) == 0.725


def test_group_spreads_add_up_to_about_the_whole():
    draws = {name: aux_search.read_draws(DRAWS, "landed", name) for name in ("all", *aux_search.AUX_GROUPS)}
    spreads = aux_search.group_spreads(draws, PAIR, "tt")
    row = spreads[f"lnA0@{PAIR[0]}"]
    together = math.sqrt(sum(row[g] ** 2 for g in aux_search.GROUPS))
    assert together == pytest.approx(row["all"], rel=0.15)
    assert spreads["lnM0"]["starver_p"] == 0.0 and spreads["lnM0"]["main"] > 0


# SEARCH
LANDED = {"shares": {"up": 0.27, "down": 0.38}, "up_share": 0.27, "down_share": 0.38, "unstarved": 0.086,
          "ua": 7.6, "mhz": 29.9}


def row(predicted, **changes):
    return {**LANDED, "shares": {"up": 0.2, "down": 0.2}, "predicted": predicted, **changes}


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_the_shortlist_takes_the_least_predicted_first(first, second):
    rows = {"landed": LANDED, "a": row(first), "b": row(second)}
    assert aux_search.shortlist(rows, "landed") == (["a", "b"] if first < second else ["b", "a"])


@pytest.mark.parametrize("changes", [{"shares": {"up": 0.2, "down": 0.2501}}, {"unstarved": 0.0861},
                                     {"ua": 20.01}, {"mhz": 9.96}])
def test_a_candidate_just_past_a_bound_is_left_out(changes):
    rows = {"landed": LANDED, "a": row(0.1, **changes), "b": row(0.9)}
    assert aux_search.shortlist(rows, "landed") == ["b"]


def test_objective_is_the_mean_variance_ratio():
    landed = {"lnA0@104": 1.0, "pair": 2.0, "below": 1.0, "far": 1.0, "drift": 1.0}
    spreads = {"lnA0@104": 0.5, "pair": 2.0, "below": 1.0, "far": 1.0, "drift": 0.0}
    assert aux_search.objective(spreads, landed, PAIR) == pytest.approx((0.25 + 1 + 1 + 1 + 0) / 5)
    with pytest.raises(aux_search.MatchingError):
        aux_search.objective(spreads, {**landed, "drift": 0.0}, PAIR)


def test_predicted_spread_follows_the_gate_area():
    devices = {"starver_p": {"w": 1.0, "l": 2.0}, "starver_n": {"w": 1.0, "l": 2.0},
               "inverter_n": {"w": 0.5, "l": 0.5}, "inverter_p": {"w": 1.0, "l": 0.5}}
    bigger = {**devices, "starver_p": {"w": 1.0, "l": 8.0}}
    spreads = {"q": {"starver_p": 0.4, "starver_n": 0.3, "inverters": 0.0}}
    assert aux_search.predicted(spreads, devices, bigger)["q"] == pytest.approx(math.sqrt(0.04 + 0.09))


def test_a_missing_candidate_file_fails(tmp_path):
    with pytest.raises(aux_search.MatchingError, match="cannot read"):
        aux_search.read_candidates(tmp_path / "candidates.csv")


def test_a_garbled_candidate_file_fails(tmp_path):
    path = tmp_path / "candidates.csv"
    values = ["0.5"] * (len(aux_search.CANDIDATE_COLUMNS) - 1)
    good = ",".join(["a", *values])
    bad = ",".join(["b", *values[:-1], "fast"])
    for text, message in ((bad, "line 4 is garbled"), (",".join(["b", *values[:-1], "nan"]), "line 4 is garbled")):
        auxiliary.write_generated(path, aux_search.CANDIDATE_COLUMNS, [good, text], "a test")
        with pytest.raises(aux_search.MatchingError, match=message):
            aux_search.read_candidates(path)


# SECOND SIMULATION
def test_a_draw_with_every_group_held_is_the_nominal_ring(tmp_path):
    sizes = sizing.read(DRAWS / "landed_sizing.toml")
    netlist = auxiliary.netlist(sizes, tmp_path / "netlist")
    frozen = aux_search.group_netlists({"aux": netlist}, (), tmp_path / "groups")["aux"]
    nominal = {(r.variant, r.temp, r.code): r.mhz
               for r in ring_data.read_records(ROOT / "design" / "calibration" / "searched.csv")}[("tt", 25, PAIR[0])]
    point = ring_data.Point("aux", "seed101", 25, PAIR[0], *ring_data.code_biases(PAIR[0], *sizing.aux_biases(sizes)))
    found = ring_data.run_points("aux", {"seed101": frozen}, [point], {point: 1e-6 / nominal}, tmp_path / "run", 1)
    assert found[point][0] == pytest.approx(nominal, rel=1e-6)


# MATCHED RING
@pytest.mark.parametrize("order", [1, -1])
def test_slowest_run_in_either_order(order):
    runs = [Record("aux", "tt", 25, 96, 0.8, 0.8, 1.0, mhz, 5.0) for mhz in (9.8, 7.5, 12.0)][::order]
    runs.append(Record("aux", "tt", 25, 40, 0.8, 0.8, 1.0, 1.0, 5.0))
    assert aux_matching.slowest(runs, (96, 116))[0] == 7.5


def test_slowest_without_runs_at_the_codes_fails():
    with pytest.raises(aux_search.MatchingError, match="no runs"):
        aux_matching.slowest([Record("aux", "tt", 25, 40, 0.8, 0.8, 1.0, 1.0, 5.0)], (96, 116))


def test_a_matched_file_without_a_figure_fails(tmp_path):
    text = (DRAWS / "matched.toml").read_text()
    (tmp_path / "matched.toml").write_text("\n".join(l for l in text.splitlines() if not l.startswith("flat_sf")))
    with pytest.raises(aux_search.MatchingError, match="gives no flat_sf"):
        aux_matching.read_matched(tmp_path / "matched.toml")
    with pytest.raises(aux_search.MatchingError, match="cannot read"):
        aux_matching.read_matched(tmp_path / "missing.toml")


def test_side_by_side_needs_twenty_draws(tmp_path):
    lines = (DRAWS / "matched_all.csv").read_text().splitlines()
    kept = [l for l in lines if ",seed124," not in l and ",seed123," not in l and ",seed122," not in l
            and ",seed121," not in l and ",seed120," not in l]
    (tmp_path / "matched_all.csv").write_text("\n".join(kept) + "\n")
    calibration = ROOT / "design" / "calibration"
    main = [r for r in ring_data.read_records(calibration / "rings.csv") if r.ring == "main"]
    rings = {"matched": main + ring_data.read_records(DRAWS / "matched_corners.csv")}
    with pytest.raises(aux_search.MatchingError, match="19 draws at tt, fewer than 20"):
        aux_matching.side_by_side(tmp_path, rings, {"matched": (96, 116)})


def test_matched_spread_of_a0_at_tt_by_a_second_route():
    listed = listed_a0(DRAWS / "matched_all.csv", "seed", 96)
    assert len(listed) == 24
    landed = listed_a0(DRAWS / "landed_all.csv", "seed", PAIR[0])
    assert statistics.stdev(listed) < 0.7 * statistics.stdev(landed)
    values = aux_search.corner_values(aux_search.quantities(aux_search.read_draws(DRAWS, "matched", "all"), (96, 116)), "tt")
    assert aux_search.spread(values, "lnA0@96") == pytest.approx(statistics.stdev(listed), rel=1e-12)
