from embers import ldo, sizing
from embers.studies.die_tables import markdown


def report(design):
    sizes = design.sizes
    lines = [
        "Pass device at VIN 3.0 V, ss, 20 C",
        "",
        markdown(["lowest gate V", "drive V", "W um", "L um", "current at the drive uA", "load with margin uA"],
                 [[f"{design.gate_low:.3f}", f"{design.drive:.3f}", f"{sizes['pass']['w']:g}",
                   f"{sizes['pass']['l']:g}", f"{design.pass_current * 1e6:.1f}",
                   f"{ldo.MARGIN * ldo.LOAD * 1e6:.1f}"]]),
        "",
        "Reference and divider",
        "",
        markdown(["corner", "branch current nA", "VREF V"],
                 [[c, f"{design.reference_current[c] * 1e9:.1f}", f"{design.vref[c]:.4f}"] for c in design.vref]),
        "",
        markdown(["resistor", "equation um", "sized um"],
                 [[key, f"{design.equation_resistors[key]['l']:g}" if key in design.equation_resistors else "",
                   f"{sizes[key]['l']:g}"] for key in sizing.LDO_RESISTORS]),
        "",
        f"Divider current {design.divider * 1e9:.1f} nA at tt.",
        "",
        "Quiescent current by part at no load, tt, 27 C",
        "",
        markdown(["part", "nA"], [[part, f"{amps * 1e9:.0f}"] for part, amps in design.budget.items()]
                 + [["total", f"{sum(design.budget.values()) * 1e9:.0f}"]]),
        "",
        "Loop at tt, 27 C",
        "",
        markdown(["load uA", "pass gm uS", "output pole Hz", "split pole Hz", "feed-forward zero Hz",
                  "feed-forward pole Hz", "right-half-plane zero Hz", "gate pole Hz", "unity gain Hz",
                  "phase margin deg"],
                 [[f"{l.load * 1e6:g}", f"{l.gm_pass * 1e6:.2f}", f"{l.output_pole:.3g}", f"{l.split_pole:.3g}",
                   f"{l.feedforward_zero:.3g}", f"{l.feedforward_pole:.3g}", f"{l.right_zero:.3g}",
                   f"{l.gate_pole:.3g}", f"{l.unity:.3g}", f"{l.margin:.1f}"] for l in design.loops.values()]),
        "",
        markdown(["capacitor", "W um", "L um", "pF"],
                 [[key, f"{sizes[key]['w']:g}", f"{sizes[key]['l']:g}", f"{ldo.capacitance(sizes, key) * 1e12:.2f}"]
                  for key in ("miller", "feedforward")]
                 + [["decoupling", f"{sizes['decoupling']['w']:g}", f"{sizes['decoupling']['l']:g}",
                     f"{ldo.capacitance(sizes, 'decoupling') * 1e12:.2f} in {sizes['decoupling']['count']}"]]),
    ]
    return "\n".join(lines)
