import dataclasses
from pathlib import Path

import pytest

from embers import auxiliary, ring_data, ring_model, ring_search, sizing, tdc
from embers.studies import ring_checks

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "main_ring"
HELD_OUT = ring_model.Ring("lvt", "starved", 0.42, 0.7, 15)


@pytest.fixture(scope="module")
def search():
    problem, result, _ = ring_search.searched(str(DESIGN.resolve()))
    return problem, result, ring_model.read_runs(DESIGN / "grid.csv")


@pytest.fixture(scope="module")
def chosen():
    return ring_search.chosen_ring(sizing.read(ROOT / "design" / "sizing.toml"))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    sizes = sizing.read(ROOT / "design" / "sizing.toml")
    return auxiliary.netlist(sizes, tmp_path_factory.mktemp("netlist"), "ember_ring_main")


@pytest.fixture(scope="module")
def ngspice(chosen, schematic, tmp_path_factory):
    """The chosen ring's schematic netlist and the baseline at tt, 20, 50 and 80 C."""
    runs = ring_model.run([chosen, ring_checks.BASELINE], ("tt",), tmp_path_factory.mktemp("main_ring"), temps=(20, 50, 80),
                          steps=ring_model.GRID_STEPS, netlists={chosen: schematic})
    return {(r.ring, r.temp): r for r in runs}


# SEARCH
def test_drawn_ring_meets_every_constraint(search):
    problem, result, _ = search
    drawn = ring_search.drawn(problem, result.point)
    assert all(slack >= 0 for slack in problem.constraints(drawn).values())
    assert all(slack >= 0 for slack in problem.constraints(result.point).values())


def test_committed_sizing_holds_the_drawn_ring(search, chosen):
    problem, result, _ = search
    assert problem.ring_of(ring_search.drawn(problem, result.point)) == chosen


def test_supply_allowance_is_the_budget_line_over_the_ldo_bound():
    vreg_bound_mv = 337e-6 * ring_model.VREG * 1e3
    assert ring_search.SUPPLY_ALLOWED == pytest.approx(0.2 / vreg_bound_mv, rel=0.01)


def run_of(candidate, variant, temp, ua):
    return ring_model.Run(candidate, variant, temp, ring_model.VREG, 30.0, ua)


@pytest.mark.parametrize("currents", [(12.0, 15.0), (15.0, 12.0)])
def test_corner_factor_takes_the_larger_excess_in_either_order(currents):
    first = ring_model.Ring("lvt", "starved", 0.42, 0.7, 15)
    second = ring_model.Ring("lvt", "starved", 0.42, 1.0, 15)
    runs = [run_of(first, "tt", 20, 10.0), run_of(first, "ff", 20, currents[0]),
            run_of(second, "tt", 20, 10.0), run_of(second, "ff", 20, currents[1])]
    assert ring_search.corner_factors(runs)[("lvt", "starved")] == pytest.approx(1.5)


def test_corner_factor_without_tt_fails():
    candidate = ring_model.Ring("lvt", "starved", 0.42, 0.7, 15)
    with pytest.raises(ring_search.SearchError, match="no tt run"):
        ring_search.corner_factors([run_of(candidate, "ff", 20, 12.0)])


def test_main_table_of_another_shape_fails(chosen):
    sizes = sizing.read(ROOT / "design" / "sizing.toml")
    sizes["main"]["starver_p"] = {**sizes["main"]["starver_p"], "l": 2 * chosen.length}
    with pytest.raises(ring_search.SearchError, match="starved ring of one length"):
        ring_search.chosen_ring(sizes)


def test_main_table_of_mixed_flavours_fails():
    sizes = sizing.read(ROOT / "design" / "sizing.toml")
    sizes["main"]["inverter_p"] = {**sizes["main"]["inverter_p"], "model": "pfet_01v8"}
    with pytest.raises(ring_search.SearchError, match="does not hold"):
        ring_search.chosen_ring(sizes)


# MODEL AGAINST NGSPICE
def test_khz_per_c_within_15_percent_of_ngspice(search, chosen, ngspice):
    model = search[0].model
    measured = (ngspice[(chosen, 80)].mhz - ngspice[(chosen, 20)].mhz) / 60 * 1e3
    predicted = model.figures(chosen).khz_per_c
    assert predicted == pytest.approx(measured, rel=0.15)


def ngspice_conversion(runs, candidate, resolution):
    temps = (20, 50, 80)
    figures = {"mhz": {t: runs[(candidate, t)].mhz for t in temps}, "ua": {t: runs[(candidate, t)].ua for t in temps}}
    figures["tc"] = (figures["mhz"][80] - figures["mhz"][20]) / 60 / figures["mhz"][50]
    return ring_checks.conversion_of(figures, candidate.stages, resolution)


def test_energy_per_conversion_within_20_percent_of_ngspice(search, chosen, ngspice):
    model = search[0].model
    figures = model.figures(chosen)
    low = min(model.mhz(chosen, t) for t in (20, 80))
    predicted = ring_search.model_conversion(figures, chosen.stages, tdc.window(chosen.stages, figures.tc, low))
    assert predicted.nj == pytest.approx(ngspice_conversion(ngspice, chosen, tdc.DESIGN_LSB).nj, rel=0.20)


def test_optimised_ring_beats_the_baseline_at_half_a_degree(chosen, ngspice):
    optimised = ngspice_conversion(ngspice, chosen, tdc.LIMIT_LSB)
    baseline = ngspice_conversion(ngspice, ring_checks.BASELINE, tdc.LIMIT_LSB)
    assert optimised.nj < baseline.nj


def test_surrogate_at_a_grid_point_it_was_not_fitted_on(search, tmp_path):
    runs = search[2]
    surrogate = ring_model.Surrogate(runs, leave_out=(HELD_OUT,))
    fresh = ring_model.bends(ring_model.run([HELD_OUT], ("ss",), tmp_path, steps=ring_model.GRID_STEPS))[(HELD_OUT, "ss")]
    predicted = surrogate.errors(HELD_OUT)["ss"]
    assert ring_model.worst(predicted) == pytest.approx(ring_model.worst(fresh), abs=0.05)
    assert ring_model.kappa(predicted) == pytest.approx(ring_model.kappa(fresh), abs=1e-4)


# CHOSEN RING IN NGSPICE
def chosen_runs(view):
    return ring_model.read_runs(DESIGN / f"chosen_{view}.csv")


@pytest.mark.parametrize("view", [
    "schematic",
    pytest.param("extracted", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the chosen ring bends 0.318 C at ss after extraction against 0.3 C")),
])
def test_chosen_ring_bend_over_the_corners_within_the_bound(chosen, view):
    bends = ring_checks.corner_bends(chosen_runs(view), chosen)
    assert max(abs(ring_model.worst(errors)) for errors in bends.values()) <= ring_search.CURVATURE_LIMIT


def test_chosen_ring_bend_over_the_draws_within_the_bound(chosen):
    runs = chosen_runs("schematic")
    variants = sorted({r.variant for r in runs if r.ring == chosen and "_seed" in r.variant})
    for corner in {v.split("_seed")[0] for v in variants}:
        members = [v for v in variants if v.startswith(f"{corner}_seed")]
        assert len(members) == 20
        assert ring_checks.draw_spread(runs, chosen, members)["reach"] <= ring_search.CURVATURE_LIMIT


@pytest.mark.parametrize("errors, reach", [
    ([{20: 0.1}, {20: 0.3}, {20: 0.2}], 0.2 + 3 * 0.1),
    ([{20: -0.1}, {20: -0.3}, {20: -0.2}], 0.2 + 3 * 0.1),
])
def test_draw_spread_reaches_either_side(errors, reach):
    candidate = ring_model.Ring("lvt", "starved", 0.42, 0.7, 15)
    runs, names = [], []
    for k, error in enumerate(errors):
        name = f"tt_seed{k + 1}"
        names.append(name)
        # A period straight through 25 and 70 C, bent at 20 C by the error.
        for temp in (20, 25, 70):
            shift = error[20] if temp == 20 else 0.0
            runs.append(ring_model.Run(candidate, name, temp, ring_model.VREG, 1 / (1 + 1e-3 * (temp - 25 + shift)), 10.0))
    spread = ring_checks.draw_spread(runs, candidate, names)
    assert spread["reach"] == pytest.approx(reach, rel=1e-3)


def test_schematic_holds_the_sized_stage_count(chosen, schematic):
    assert ring_data.stages(schematic) == chosen.stages


# CONSTRAINT LIMITS
@pytest.mark.parametrize("name, field, limit", [
    ("current", "current_ua", ring_search.CURRENT_LIMIT),
    ("resolution", "lsb", tdc.DESIGN_LSB),
])
def test_a_point_just_past_a_limit_breaks_it(search, monkeypatch, name, field, limit):
    problem, result, _ = search
    found = problem.evaluate(result.point)
    for value, met in ((limit * 0.999, True), (limit * 1.001, False)):
        monkeypatch.setattr(problem, "evaluate", lambda point, value=value: dataclasses.replace(found, **{field: value}))
        assert (problem.constraints(result.point)[name] >= 0) is met


def test_a_bend_just_past_the_bound_breaks_it(search, monkeypatch):
    problem, result, _ = search
    found = problem.evaluate(result.point)
    for bend, met in ((ring_search.CURVATURE_LIMIT * 0.999, True), (ring_search.CURVATURE_LIMIT * 1.001, False)):
        changed = dataclasses.replace(found, bend=bend - found.allowance)
        monkeypatch.setattr(problem, "evaluate", lambda point, changed=changed: changed)
        assert (problem.constraints(result.point)["bend"] >= 0) is met


def test_a_supply_sensitivity_just_past_the_allowance_breaks_it(search, monkeypatch):
    problem, result, _ = search
    found = problem.evaluate(result.point)
    for sensitivity, met in ((ring_search.SUPPLY_ALLOWED * 0.999, True), (ring_search.SUPPLY_ALLOWED * 1.001, False)):
        changed = dataclasses.replace(found, figures=dataclasses.replace(found.figures, c_per_mv=sensitivity))
        monkeypatch.setattr(problem, "evaluate", lambda point, changed=changed: changed)
        assert (problem.constraints(result.point)["supply"] >= 0) is met


def test_a_length_below_the_flavour_s_shortest_breaks_it(search):
    problem, result, _ = search
    assert problem.constraints({**result.point, "length": 0.3})["length"] < 0
    assert problem.constraints({**result.point, "length": 0.35})["length"] >= 0



# PICKS AND INPUTS
@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_corner_in_either_order(order):
    bends = {order[0]: {80: 0.2}, order[1]: {80: -0.27}}
    assert ring_checks.worst_corner(bends) == order[1]


def test_worst_corner_of_a_tie_is_the_first_corner():
    assert ring_checks.worst_corner({"ss": {80: 0.2}, "tt": {80: -0.2}}) == "tt"


@pytest.mark.parametrize("order", [(0.30, 0.26), (0.26, 0.30)])
def test_extraction_shift_takes_the_larger_rise_in_either_order(order):
    schematic = {"tt": {80: 0.20}, "ss": {80: -0.20}}
    extracted = {"tt": {80: order[0]}, "ss": {80: -order[1]}}
    assert ring_checks.extraction_shift(schematic, extracted) == pytest.approx(0.10)


def test_extraction_shift_of_unlike_corners_fails():
    with pytest.raises(ring_search.SearchError, match="different corners"):
        ring_checks.extraction_shift({"tt": {80: 0.2}}, {"ss": {80: 0.2}})


def test_main_table_without_a_device_fails():
    sizes = sizing.read(ROOT / "design" / "sizing.toml")
    del sizes["main"]["starver_n"]
    with pytest.raises(ring_search.SearchError, match="lacks"):
        ring_search.chosen_ring(sizes)


def test_an_inverter_ring_cannot_be_drawn():
    with pytest.raises(ring_search.SearchError, match="starved cell only"):
        ring_search.sizes_of(ring_model.Ring("lvt", "inverter", 0.42, 1.2, 21))


def test_figures_of_a_ring_without_its_runs_fail(chosen):
    runs = [r for r in chosen_runs("schematic") if not (r.ring == chosen and r.variant == "tt" and r.temp == 50)]
    with pytest.raises(ring_search.SearchError, match="no run"):
        ring_checks.measured(runs, chosen)


def test_bends_with_a_corner_missing_fail(chosen):
    runs = [r for r in chosen_runs("schematic") if r.variant != "fs"]
    with pytest.raises(ring_search.SearchError, match="at fs"):
        ring_checks.corner_bends(runs, chosen)


def test_draw_spread_needs_two_draws_at_the_same_temperatures(chosen):
    runs = chosen_runs("schematic")
    with pytest.raises(ring_search.SearchError, match="no spread"):
        ring_checks.draw_spread(runs, chosen, ["tt_seed501"])
    shorter = [r for r in runs if not (r.variant == "tt_seed502" and r.temp == 40)]
    with pytest.raises(ring_search.SearchError, match="same temperatures"):
        ring_checks.draw_spread(shorter, chosen, ["tt_seed501", "tt_seed502"])


def test_draw_spread_picks_the_furthest_temperature_and_the_largest_draw(chosen):
    runs = chosen_runs("schematic")
    members = [f"tt_seed{seed}" for seed in ring_checks.TYPICAL_SEEDS]
    spread = ring_checks.draw_spread(runs, chosen, members)
    table = ring_model.bends([r for r in runs if r.ring == chosen and r.variant in members])
    largest = max(abs(e) for errors in table.values() for e in errors.values())
    assert spread["worst"] == largest
    assert spread["reach"] >= abs(spread["mean"])
    assert spread["temp"] in (20, 40, 50, 60, 80)
