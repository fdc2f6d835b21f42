import math
from pathlib import Path

import numpy as np
import pytest

from embers import bias, devices, sizing, spice, starver_choice
from embers.__main__ import main
from embers.studies import die_tables, starver_flatness

ROOT = Path(__file__).resolve().parents[1]
SWEEPS = ROOT / "design" / "devices"
SIZING = ROOT / "design" / "sizing.toml"
GRID = devices.gate_grid()
KELVINS = np.array(devices.TEMPS) + devices.KELVIN


class Proportional:
    """I = k T (1 + g (T - 323.15 K)) at every bias: flat I/T when g = 0."""

    def __init__(self, slope=0.0):
        self.slope = slope

    def current(self, v, t_c):
        t = t_c + devices.KELVIN
        return 1e-6 * t * (1 + self.slope * (t - 323.15)) * math.exp(v)


# EQUATION (3) AND THE STATIONARY POINT
def test_printed_equation_3_by_hand():
    model = devices.Model(1.4, 0.5, 1.2e-3, 1.6, 2e-7)
    t = 323.15
    # With e as the charge, c vanishes and the larger root is V_TH(T) + alpha_v T.
    assert bias.printed_equation_3(model, e=bias.ELECTRON_CHARGE) == pytest.approx(0.5 - 1.2e-3 * 25 + 1.2e-3 * t, abs=1e-6)
    assert bias.printed_equation_3(model, e=bias.EULER) is None


class Exponential(devices.Model):
    """Equation (1) alone, with no moderate inversion."""

    def current(self, v, t):
        x = (v - self.vth(t)) / (self.n * devices.BOLTZMANN_OVER_Q * t)
        return self.i0 * (t / devices.T0) ** (2 - self.alpha_mu) * np.exp(x)


def test_stationary_point_of_equation_1_is_the_closed_form():
    model = Exponential(1.4, 0.5, 1.0e-3, 1.5, 2e-7)
    t = 323.15
    closed = 0.5 - 1e-3 * 25 + 1e-3 * t - 0.5 * 1.4 * devices.BOLTZMANN_OVER_Q * t
    assert bias.weak_inversion_point(model) == pytest.approx(closed, abs=1e-9)
    assert bias.stationary_point(model) == pytest.approx(closed, abs=1e-4)


def test_r5_printed_equation_3_sits_above_the_stationary_point():
    model = Exponential(1.4, 0.5, 1.0e-3, 1.5, 2e-7)
    high = bias.printed_equation_3(model, e=bias.ELECTRON_CHARGE) - bias.stationary_point(model)
    assert high == pytest.approx(0.5 * 1.4 * devices.BOLTZMANN_OVER_Q * 323.15, abs=2e-4)
    assert 0.018 < high < 0.042
    assert bias.printed_equation_3(model, e=bias.EULER) is None


def test_stationary_point_is_flat_on_the_model():
    model = devices.Model(1.4, 0.5, 1.2e-3, 1.6, 2e-7)
    v = bias.stationary_point(model)
    ratio = [model.current(v, t) / t for t in (323.0, 323.3)]
    assert ratio[1] / ratio[0] - 1 == pytest.approx(0, abs=1e-8)


def test_chord_point_of_a_synthetic_sweep():
    model = devices.Model(1.4, 0.5, 1.2e-3, 1.6, 2e-7)
    sweep = bias.Sweep(model.current(GRID[:, None], KELVINS[None, :]))
    v = bias.chord_point(sweep)
    assert model.current(v, 353.15) / 353.15 == pytest.approx(model.current(v, 293.15) / 293.15, rel=1e-5)
    assert v == pytest.approx(bias.stationary_point(model), abs=0.003)


def test_chord_point_fails_where_nothing_is_flat():
    rising = np.exp(GRID)[:, None] * KELVINS[None, :] ** 2
    with pytest.raises(bias.BiasError, match="not flat"):
        bias.chord_point(bias.Sweep(rising))


# FIGURES
def test_figures_of_a_proportional_current():
    f = bias.figures(Proportional(), 0.5)
    assert f.bow == pytest.approx(0, abs=1e-12)
    assert f.t_a1_error == pytest.approx(0, abs=1e-9)


def test_t_a1_error_by_hand():
    g = 1e-3
    t0, t1 = 298.15, 333.15
    hand = t0 * (t1 * (1 + g * (t1 - 323.15))) / (t0 * (1 + g * (t0 - 323.15))) - t1
    assert bias.t_a1_error(Proportional(g), 0.5) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(333.15 * (1.01 / 0.975 - 1), abs=1e-9)


def test_sweep_refuses_a_bias_outside_it():
    sweep = bias.Sweep(devices.Model(1.4, 0.5, 1.2e-3, 1.6, 2e-7).current(GRID[:, None], KELVINS[None, :]))
    with pytest.raises(bias.BiasError, match="outside"):
        sweep.current(1.6, 20)
    with pytest.raises(bias.BiasError, match="no run"):
        sweep.current(0.8, 35)


# CHOICE
def figures(t_a1, sensitivity=0.001):
    return bias.Figures(0.8, 0.0, sensitivity, t_a1)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_flattest_pick_in_both_orders(order):
    candidates = {"a": [figures(0.2), figures(-0.9)], "b": [figures(0.5), figures(0.4)]}
    assert bias.flattest({k: candidates[k] for k in order}) == "b"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_flattest_ties_go_to_the_lower_sensitivity(order):
    candidates = {"a": [figures(0.3, 0.002)], "b": [figures(-0.3, 0.001)]}
    assert bias.flattest({k: candidates[k] for k in order}) == "b"


def test_flattest_needs_a_candidate():
    with pytest.raises(bias.BiasError):
        bias.flattest({})
    with pytest.raises(bias.BiasError, match="no figures"):
        bias.flattest({"a": []})


def test_choice_skips_a_starver_that_failed_at_one_corner():
    good = bias.Solution("pfet_01v8_lvt", 2.0, "tt", 0.9, at_stationary=figures(0.5))
    better = bias.Solution("pfet_01v8_lvt", 1.0, "tt", 0.9, at_stationary=figures(0.1))
    failed = bias.Solution("pfet_01v8_lvt", 1.0, "ss", None, failure="I/T is not flat anywhere in the sweep")
    solutions = {("pfet_01v8_lvt", 2.0): {"tt": good}, ("pfet_01v8_lvt", 1.0): {"tt": better, "ss": failed}}
    assert bias.choose(solutions, "p") == ("pfet_01v8_lvt", 2.0)
    with pytest.raises(bias.BiasError, match="n-channel"):
        bias.choose(solutions, "n")


# SIZES
@pytest.mark.parametrize("current, per_um, even, width, fingers", [
    (2e-6, 4e-6, False, 0.5, 1),
    (2e-6, 5e-6, False, 0.42, 1),
    (2.0e-6, 4.7e-6, False, 0.43, 1),
    (16e-6, 4e-6, False, 4.0, 1),
    (16.1e-6, 4e-6, False, 4.04, 2),
    (2e-6, 4e-6, True, 0.84, 2),
    (11.48e-6, 4e-6, True, 2.88, 2),
    (33e-6, 4e-6, True, 8.28, 4),
])
def test_width_for_each_limit(current, per_um, even, width, fingers):
    assert starver_choice.width_for(current, per_um, even) == (width, fingers)


def test_starvers_from_the_sweeps_are_the_landed_rings():
    landed = sizing.read(ROOT / "design" / "matching" / "landed_sizing.toml")["aux"]
    chosen = starver_choice.choose(SWEEPS)
    for key in ("starver_p", "starver_n"):
        assert chosen[key] == {field: landed[key][field] for field in ("model", "w", "l", "nf")}
    assert chosen["bias"] == landed["bias"]


# The check compares the file as text, so widths to 10 nm and biases to 1 mV as written. The
# unrounded tt biases lie 0.1 mV or more from a rounding edge, far beyond a refit's last bits.
def test_committed_sizes_are_a_fresh_embers_size():
    assert main(["size", "--check", "--sizing", str(SIZING), "--devices", str(SWEEPS)]) == 0


def test_size_check_fails_on_an_edited_file(tmp_path, capsys):
    edited = tmp_path / "sizing.toml"
    edited.write_text(SIZING.read_text().replace("vbiasn = 0.", "vbiasn = 0.1"))
    assert main(["size", "--check", "--sizing", str(edited), "--devices", str(SWEEPS)]) == 1
    assert "differs" in capsys.readouterr().err


def test_size_fails_on_a_missing_sweep(tmp_path, capsys):
    assert main(["size", "--sizing", str(SIZING), "--devices", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# AGAINST NGSPICE
def ngspice_flat(flavour, length, centre, folder):
    """Flat point of a fresh sweep at 1 mV steps around centre, 20 and 80 C only."""
    sign = 1 if devices.FLAVOURS[flavour] == "n" else -1
    start, stop = centre - 0.06, centre + 0.06
    netlist = "\n".join([
        f"{flavour} flat point", spice.models(devices.KIT, "tt"),
        f"vd d 0 {sign * devices.DRAIN}", f"vg g 0 {sign * start}",
        f"xm d g 0 0 sky130_fd_pr__{flavour} w=1 l={length} nf=1",
        ".save i(vd)", f".dc vg {sign * start} {sign * stop} {sign * 0.001} temp 20 80 60", ".end", ""])
    raw = spice.run(netlist, folder)
    current = np.abs(np.asarray(raw.get_trace("i(vd)").get_wave())).reshape(2, -1)
    gate = np.linspace(start, stop, current.shape[1])
    gap = np.log(current[1] / 353.15) - np.log(current[0] / 293.15)
    k = int(np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0])
    return gate[k] + gap[k] / (gap[k] - gap[k + 1]) * (gate[k + 1] - gate[k])


def test_predicted_biases_within_20_mv_of_ngspice(tmp_path):
    sizes = sizing.read(SIZING)
    p, n = sizes["aux"]["starver_p"], sizes["aux"]["starver_n"]
    vbiasp, vbiasn = sizes["aux"]["bias"]["vbiasp"], sizes["aux"]["bias"]["vbiasn"]
    p_flat = ngspice_flat(p["model"], p["l"], 1.8 - vbiasp, tmp_path / "p")
    n_flat = ngspice_flat(n["model"], n["l"], vbiasn, tmp_path / "n")
    assert abs((1.8 - p_flat) - vbiasp) <= 0.020
    assert abs(n_flat - vbiasn) <= 0.020


# SPLIT AND SLIP CANDIDATES
def test_slip_candidates():
    sizes = sizing.read(SIZING)
    p, n = sizes["aux"]["starver_p"], sizes["aux"]["starver_n"]
    slips = die_tables.slip_candidates(sizes)
    assert slips["drawn"] == {}
    assert slips["pmos_short"]["starver_p"]["l"] == devices.SHORTEST[p["model"]] < p["l"]
    assert slips["nmos_tenth"]["starver_n"]["w"] == pytest.approx(max(0.42, n["w"] / 10), abs=0.006)
    assert slips["nmos_tenfold"]["starver_n"]["w"] == pytest.approx(n["w"] * 10)
    assert slips["nmos_tenfold"]["starver_n"]["w"] / slips["nmos_tenfold"]["starver_n"]["nf"] <= starver_choice.FINGER_WIDTH


def test_split_candidates_keep_the_pmos_starver():
    sizes = sizing.read(SIZING)
    candidates = starver_flatness.split_candidates(sizes)
    widths = [candidates[name]["starver_n"]["w"] for name in ("pmos_led_8", "pmos_led_4", "pmos_led_2", "balanced")]
    assert widths == sorted(widths, reverse=True)
    assert candidates["pmos_led_4"]["starver_p"] == sizes["aux"]["starver_p"]
    assert candidates["nmos_led_4"]["starver_p"]["w"] == pytest.approx(4 * sizes["aux"]["starver_p"]["w"])


def test_compare_prints_both_solutions_beside_ngspice(capsys):
    rings = ROOT / "design" / "aux_ring"
    assert main(["compare", "--sizing", str(SIZING), "--devices", str(SWEEPS), "--rings", str(rings)]) == 0
    text = capsys.readouterr().out

    # printed volts, three decimals compared
    assert "| pfet_01v8_lvt | 2 | tt | 0.978 | 0.978 |" in text
    assert "printed, e = q" in text and "printed, e = 2.718" in text
    assert "The least worst T_A1 of each polarity is pfet_01v8_lvt L 2 um and nfet_01v8 L 2 um" in text
