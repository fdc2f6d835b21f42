import math
from pathlib import Path

from embers import auxiliary, bias, devices, sizing, starver_choice
from embers.starver_choice import FINGER_WIDTH, MIN_WIDTH, SPLIT, VREG
from embers.studies import die_tables
from embers.studies.die_tables import markdown

RING_TEMPS = (20, 25, 50, 60, 80)
TOLERANCE = 0.020


# RING RUNS
def solved_and_flat(starts, work, threads=None, allow_missing=False):
    """Ring runs over temperature at each start and at the ring's own flat point along the code line.

    starts maps (name, corner) to (netlist, vbp, vbn). Records carry the case "name:solved" or
    "name:flat". With allow_missing, a ring with no flat point along the code has no flat records.
    """
    work = Path(work)
    cases = {f"{name}@{corner}": (path, corner, vbp, vbn) for (name, corner), (path, vbp, vbn) in starts.items()}
    offsets = auxiliary.find_flat(cases, work / "flat", threads=threads, allow_missing=allow_missing)
    runs = {}
    for (name, corner), (path, vbp, vbn) in starts.items():
        runs[(f"{name}:solved", corner)] = (path, vbp, vbn)
        if f"{name}@{corner}" in offsets:
            runs[(f"{name}:flat", corner)] = (path, *auxiliary.along_code(vbp, vbn, offsets[f"{name}@{corner}"]))
    return auxiliary.run(runs, RING_TEMPS, work / "temps", threads)


def ring_runs(sizing_path, folder, netlist, work, threads=None):
    """The built ring at the solved biases and at its own flat point, at every corner."""
    sizes = sizing.read(sizing_path)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise starver_choice.StarverError(f"no netlist at {netlist}")
    biases = starver_choice.solved_biases(sizes, folder)
    return solved_and_flat({("ring", corner): (netlist, *biases[corner]) for corner in biases}, work, threads)


# SPLIT AND SLIPS
def split_candidates(sizes):
    """PMOS-led, balanced and NMOS-led rings around the chosen starvers, at equal PMOS current."""
    p, n = sizes["aux"]["starver_p"], sizes["aux"]["starver_n"]
    candidates = {}
    for name, ratio in (("pmos_led_8", 8.0), ("pmos_led_4", 4.0), ("pmos_led_2", 2.0), ("balanced", 1.0)):
        width = max(MIN_WIDTH, round(n["w"] * ratio / SPLIT, 2))
        candidates[name] = {"starver_p": p, "starver_n": {**n, "w": width, "nf": max(1, math.ceil(width / FINGER_WIDTH))}}
    for name, ratio in (("nmos_led_4", 4.0),):
        width = round(p["w"] * ratio, 2)
        candidates[name] = {"starver_p": {**p, "w": width, "nf": max(1, math.ceil(width / FINGER_WIDTH))},
                            "starver_n": {**n, "w": max(MIN_WIDTH, round(n["w"] / SPLIT, 2)), "nf": 1}}
    return candidates


def split_runs(sizing_path, folder, work, threads=None):
    sizes = sizing.read(sizing_path)
    biases = starver_choice.solved_biases(sizes, folder)
    starts = {}
    for name, starvers in split_candidates(sizes).items():
        path = die_tables.variant_netlist(sizes, work, name, **starvers)
        for corner in devices.CORNERS:
            starts[(name, corner)] = (path, *biases[corner])
    return solved_and_flat(starts, work, threads, allow_missing=True)


def slip_runs(sizing_path, folder, work, threads=None):
    """The drawn ring and its slips at the drawn tt biases, and at each one's own flat point."""
    sizes = sizing.read(sizing_path)
    vbp, vbn = sizing.aux_biases(sizes)
    starts = {(name, "tt"): (die_tables.variant_netlist(sizes, work, name, **starvers), vbp, vbn)
              for name, starvers in die_tables.slip_candidates(sizes).items()}
    return solved_and_flat(starts, work, threads)


def slip_models(sizes, folder, t0_c=bias.CAL_T0, t1_c=bias.CAL_T1):
    """T_A1 error at the drawn tt biases from the fitted models, with the period split between the starvers.

    A is taken as proportional to 1 / (1 / I_P + 1 / I_N): each stage's rising edge waits on the PMOS
    starver and its falling edge on the NMOS starver, and the unstarved share is left out.
    """
    p, n = sizes["aux"]["starver_p"], sizes["aux"]["starver_n"]
    vbp, vbn = sizing.aux_biases(sizes)
    data = starver_choice.tables(folder, {p["model"], n["model"]})
    grid = devices.gate_grid()

    def model(flavour, length):
        return devices.fit(grid, devices.TEMPS, data[flavour][("tt", length)]).model

    results = {}
    for name, starvers in die_tables.slip_candidates(sizes).items():
        pp, nn = starvers.get("starver_p", p), starvers.get("starver_n", n)
        p_model, n_model = model(pp["model"], pp["l"]), model(nn["model"], nn["l"])

        def aux_count(t_c):
            i_p = pp["w"] * p_model.current(VREG - vbp, t_c + devices.KELVIN)
            i_n = nn["w"] * n_model.current(vbn, t_c + devices.KELVIN)
            return 1 / (1 / i_p + 1 / i_n)

        t0, t1 = t0_c + devices.KELVIN, t1_c + devices.KELVIN
        flat_p = bias.stationary_point(p_model)
        results[name] = {"t_a1_error": t0 * aux_count(t1_c) / aux_count(t0_c) - t1,
                         "pmos_flat": VREG - flat_p, "nmos_flat": bias.stationary_point(n_model)}
    return results


# TABLES
def _mv(value, reference):
    return "none" if value is None else f"{(value - reference) * 1000:+.1f}"


def _volts(value):
    return "no real root" if value is None else f"{value:.3f}"


def _solutions(solutions):
    for (flavour, length), corners in sorted(solutions.items()):
        for corner in devices.CORNERS:
            if corner in corners:
                yield flavour, length, corner, corners[corner]


def fits(solutions):
    rows = []
    for flavour, length, corner, s in _solutions(solutions):
        if s.fit is None:
            rows.append([flavour, f"{length:g}", corner, s.failure, "", "", "", "", "", ""])
            continue
        m = s.fit.model
        rows.append([flavour, f"{length:g}", corner, f"{m.n:.2f}", f"{m.vth0:.3f}", f"{m.alpha_v * 1000:.2f}",
                     f"{m.alpha_mu:.2f}", f"{m.i0:.3g}", f"{s.fit.rms * 100:.2f}", f"{s.fit.worst * 100:.2f}"])
    return "Fitted model, W 1 um, |V_DS| 0.9 V, ln I within 0.1 V of the model's own flat point\n\n" + markdown(
        ["device", "L um", "corner", "n", "V_TH(25 C) V", "alpha_v mV/K", "alpha_mu", "I0 A",
         "rms of ln I %", "worst %"], rows)


def flat_points(solutions):
    rows = []
    for flavour, length, corner, s in _solutions(solutions):
        if s.failure is not None:
            flat = "none" if s.ngspice is None else f"{s.ngspice:.3f}"
            rows.append([flavour, f"{length:g}", corner, flat, s.failure, "", "", "", "", ""])
            continue
        within = "yes" if abs(s.stationary - s.ngspice) <= TOLERANCE else "no"
        rows.append([flavour, f"{length:g}", corner, f"{s.ngspice:.3f}", f"{s.stationary:.3f}",
                     _mv(s.stationary, s.ngspice), within, _volts(s.printed_charge), _mv(s.printed_charge, s.ngspice),
                     _volts(s.printed_euler)])
    return ("Flat points as |V_GS| in volts: ngspice's, where I/T at 80 C equals I/T at 20 C, the stationary point "
            "of the fitted model at 50 C, and equation (3) as printed with e read as the electron charge and as "
            "Euler's number. Differences are from ngspice's, in mV.\n\n" + markdown(
                ["device", "L um", "corner", "ngspice", "stationary", "diff", "within 20 mV", "printed, e = q",
                 "diff", "printed, e = 2.718"], rows))


def starver_figures(solutions):
    rows = []
    for flavour, length, corner, s in _solutions(solutions):
        if s.failure is not None:
            continue
        f, g = s.at_stationary, s.at_printed
        printed = ["outside the sweep", "", ""] if g is None else [
            f"{g.bow * 100:+.3f}", f"{g.sensitivity * 100:.3f}", f"{g.t_a1_error:+.2f}"]
        rows.append([flavour, f"{length:g}", corner, f"{f.bow * 100:+.3f}", f"{f.sensitivity * 100:.3f}",
                     f"{f.t_a1_error:+.2f}"] + printed)
    return ("ngspice sweeps at each solution: bow of I/T at 50 C against its ends (%), change of the 80/20 "
            "ratio of I/T per mV (%/mV), and the error of T_A1 from equation (5) for T0 25 C and T1 60 C (K), "
            "at the stationary point and at the printed equation (3) with e = q\n\n" + markdown(
                ["device", "L um", "corner", "bow %", "ratio %/mV", "T_A1 K", "bow %, printed (3)",
                 "ratio %/mV, printed (3)", "T_A1 K, printed (3)"], rows))


def choice(solutions):
    rows = []
    for key in sorted(solutions):
        corners = solutions[key]
        failed = [c for c in devices.CORNERS if c in corners and corners[c].failure is not None]
        if failed:
            rows.append([key[0], f"{key[1]:g}", "", f"not solved at {', '.join(failed)}", "", "", ""])
            continue
        points = [s.stationary for s in corners.values()]
        f = [s.at_stationary for s in corners.values()]

        def worst(field):
            return max((getattr(x, field) for x in f), key=abs)

        rows.append([key[0], f"{key[1]:g}", f"{corners['tt'].stationary:.3f}", f"{min(points):.3f} to {max(points):.3f}",
                     f"{worst('bow') * 100:+.3f}", f"{worst('sensitivity') * 100:.3f}", f"{worst('t_a1_error'):+.2f}"])
    p_key, n_key = bias.choose(solutions, "p"), bias.choose(solutions, "n")
    return ("Each starver over the five corners at its stationary point, |V_GS| in V, with the worst of each "
            f"figure. The least worst T_A1 of each polarity is {p_key[0]} L {p_key[1]:g} um and {n_key[0]} "
            f"L {n_key[1]:g} um. The matching search sets the drawn devices, and their own flat points "
            "bias the ring.\n\n" + markdown(
                ["device", "L um", "flat at tt", "over the corners", "worst bow %", "worst ratio %/mV",
                 "worst T_A1 K"], rows))


class _Fitted:
    def __init__(self, model):
        self.model = model

    def current(self, v, t_c):
        return float(self.model.current(v, t_c + devices.KELVIN))


def model_against_sweep(sizing_path, solutions):
    sizes = sizing.read(sizing_path)
    rows = []
    for key in ("starver_p", "starver_n"):
        entry = sizes["aux"][key]
        for corner, s in solutions[(entry["model"], entry["l"])].items():
            if s.failure is not None:
                continue
            model = bias.figures(_Fitted(s.fit.model), s.stationary)
            sweep = s.at_stationary
            rows.append([entry["model"], f"{entry['l']:g}", corner, f"{model.bow * 100:+.3f}", f"{sweep.bow * 100:+.3f}",
                         f"{model.sensitivity * 100:.3f}", f"{sweep.sensitivity * 100:.3f}",
                         f"{model.t_a1_error:+.2f}", f"{sweep.t_a1_error:+.2f}"])
    return ("The drawn starvers at their stationary points, the fitted model's figures beside the ngspice "
            "sweep's\n\n" + markdown(["device", "L um", "corner", "bow %, model", "bow %, ngspice",
                                      "ratio %/mV, model", "ratio %/mV, ngspice", "T_A1 K, model", "T_A1 K, ngspice"],
                                     rows))


def ring_table(records, title):
    rows = []
    figures = auxiliary.flatness_by_case(records)
    first = {}
    for r in records:
        first.setdefault((r.case, r.corner), r)
    for key, f in figures.items():
        r = first[key]
        rows.append([key[0], key[1], f"{r.vbp:.3f}", f"{r.vbn:.3f}", f"{r.mhz:.2f}", f"{r.ua:.2f}",
                     f"{f.bow * 100:+.3f}", f"{f.ratio * 100:+.2f}", f"{f.t_a1_error:+.2f}"])
    return (f"ember_ring_aux, {title}: biases in V, frequency and current at 20 C, bow of A/T at 50 C, the 80/20 "
            "ratio of A/T less one, and the error of T_A1 for T0 25 C and T1 60 C\n\n" + markdown(
                ["case", "corner", "V_BIASP", "V_BIASN", "MHz", "uA", "bow %", "ratio %", "T_A1 K"], rows))


def slip_table(records, sizing_path, folder):
    sizes = sizing.read(sizing_path)
    models = slip_models(sizes, folder)
    rows = []
    for name, m in models.items():
        rows.append([name, f"{m['pmos_flat']:.3f}", f"{m['nmos_flat']:.3f}", f"{m['t_a1_error']:+.2f}",
                     f"{m['t_a1_error'] - models['drawn']['t_a1_error']:+.2f}"])
    text = ("Slips by the fitted models at tt: flat biases of each starver (V_BIASP, V_BIASN in V), and the error of "
            "T_A1 at the drawn biases with A taken as 1 / (1 / I_P + 1 / I_N), and its move from the drawn ring (K)\n\n"
            + markdown(["case", "V_BIASP flat", "V_BIASN flat", "T_A1 K", "move K"], rows))
    return text + "\n\n" + ring_table(records, "slips at tt")


def compare(sizing_path, folder, rings):
    solutions = bias.solve_all(starver_choice.tables(folder))
    parts = [choice(solutions), flat_points(solutions), starver_figures(solutions), fits(solutions),
             model_against_sweep(sizing_path, solutions)]
    for name in ("split", "schematic", "extracted", "slips"):
        path = Path(rings) / f"{name}.csv"
        if path.exists():
            parts.append(ring_table(auxiliary.read_records(path), name))
    return "\n\n".join(parts)
