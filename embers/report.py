from pathlib import Path

from embers import auxiliary, bias, devices, sizing, study
from embers import ldo as regulator

TOLERANCE = 0.020


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _mv(value, reference):
    return "none" if value is None else f"{(value - reference) * 1000:+.1f}"


def _volts(value):
    return "no real root" if value is None else f"{value:.3f}"


def _solutions(solutions):
    for (flavour, length), corners in sorted(solutions.items()):
        for corner in devices.CORNERS:
            if corner in corners:
                yield flavour, length, corner, corners[corner]


# DEVICES
def fits(solutions):
    rows = []
    for flavour, length, corner, s in _solutions(solutions):
        if s.fit is None:
            rows.append([flavour, f"{length:g}", corner, s.failure, "", "", "", "", "", ""])
            continue
        m = s.fit.model
        rows.append([flavour, f"{length:g}", corner, f"{m.n:.2f}", f"{m.vth0:.3f}", f"{m.alpha_v * 1000:.2f}",
                     f"{m.alpha_mu:.2f}", f"{m.i0:.3g}", f"{s.fit.rms * 100:.2f}", f"{s.fit.worst * 100:.2f}"])
    return "Fitted model, W 1 um, |V_DS| 0.9 V, ln I within 0.1 V of the model's own flat point\n\n" + _table(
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
            "Euler's number. Differences are from ngspice's, in mV.\n\n" + _table(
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
            "at the stationary point and at the printed equation (3) with e = q\n\n" + _table(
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
            "bias the ring.\n\n" + _table(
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
            "sweep's\n\n" + _table(["device", "L um", "corner", "bow %, model", "bow %, ngspice",
                                     "ratio %/mV, model", "ratio %/mV, ngspice", "T_A1 K, model", "T_A1 K, ngspice"],
                                    rows))


# RING
def ring(records, title):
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
            "ratio of A/T less one, and the error of T_A1 for T0 25 C and T1 60 C\n\n" + _table(
                ["case", "corner", "V_BIASP", "V_BIASN", "MHz", "uA", "bow %", "ratio %", "T_A1 K"], rows))


def slips(records, sizing_path, folder):
    sizes = sizing.read(sizing_path)
    models = study.slip_models(sizes, folder)
    rows = []
    for name, m in models.items():
        rows.append([name, f"{m['pmos_flat']:.3f}", f"{m['nmos_flat']:.3f}", f"{m['t_a1_error']:+.2f}",
                     f"{m['t_a1_error'] - models['drawn']['t_a1_error']:+.2f}"])
    text = ("Slips by the fitted models at tt: flat biases of each starver (V_BIASP, V_BIASN in V), and the error of "
            "T_A1 at the drawn biases with A taken as 1 / (1 / I_P + 1 / I_N), and its move from the drawn ring (K)\n\n"
            + _table(["case", "V_BIASP flat", "V_BIASN flat", "T_A1 K", "move K"], rows))
    return text + "\n\n" + ring(records, "slips at tt")


def compare(sizing_path, folder, rings):
    solutions = bias.solve_all(study.tables(folder))
    parts = [choice(solutions), flat_points(solutions), starver_figures(solutions), fits(solutions),
             model_against_sweep(sizing_path, solutions)]
    for name in ("split", "schematic", "extracted", "slips"):
        path = Path(rings) / f"{name}.csv"
        if path.exists():
            parts.append(ring(auxiliary.read_records(path), name))
    return "\n\n".join(parts)


# LDO
def ldo(design):
    sizes = design.sizes
    lines = [
        "Pass device at VIN 3.0 V, ss, 20 C",
        "",
        _table(["lowest gate V", "drive V", "W um", "L um", "current at the drive uA", "load with margin uA"],
               [[f"{design.gate_low:.3f}", f"{design.drive:.3f}", f"{sizes['pass']['w']:g}", f"{sizes['pass']['l']:g}",
                 f"{design.pass_current * 1e6:.1f}", f"{regulator.MARGIN * regulator.LOAD * 1e6:.1f}"]]),
        "",
        "Reference and divider",
        "",
        _table(["corner", "branch current nA", "VREF V"],
               [[c, f"{design.reference_current[c] * 1e9:.1f}", f"{design.vref[c]:.4f}"] for c in design.vref]),
        "",
        _table(["resistor", "equation um", "sized um"],
               [[key, f"{design.equation_resistors[key]['l']:g}" if key in design.equation_resistors else "",
                 f"{sizes[key]['l']:g}"] for key in sizing.LDO_RESISTORS]),
        "",
        f"Divider current {design.divider * 1e9:.1f} nA at tt.",
        "",
        "Quiescent current by part at no load, tt, 27 C",
        "",
        _table(["part", "nA"], [[part, f"{amps * 1e9:.0f}"] for part, amps in design.budget.items()]
               + [["total", f"{sum(design.budget.values()) * 1e9:.0f}"]]),
        "",
        "Loop at tt, 27 C",
        "",
        _table(["load uA", "pass gm uS", "output pole Hz", "split pole Hz", "feed-forward zero Hz",
                "feed-forward pole Hz", "right-half-plane zero Hz", "gate pole Hz", "unity gain Hz", "phase margin deg"],
               [[f"{l.load * 1e6:g}", f"{l.gm_pass * 1e6:.2f}", f"{l.output_pole:.3g}", f"{l.split_pole:.3g}",
                 f"{l.feedforward_zero:.3g}", f"{l.feedforward_pole:.3g}", f"{l.right_zero:.3g}", f"{l.gate_pole:.3g}",
                 f"{l.unity:.3g}", f"{l.margin:.1f}"] for l in design.loops.values()]),
        "",
        _table(["capacitor", "W um", "L um", "pF"],
               [[key, f"{sizes[key]['w']:g}", f"{sizes[key]['l']:g}", f"{regulator.capacitance(sizes, key) * 1e12:.2f}"]
                for key in ("miller", "feedforward")]
               + [["decoupling", f"{sizes['decoupling']['w']:g}", f"{sizes['decoupling']['l']:g}",
                   f"{regulator.capacitance(sizes, 'decoupling') * 1e12:.2f} in {sizes['decoupling']['count']}"]]),
    ]
    return "\n".join(lines)
