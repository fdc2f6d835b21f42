import os
import re
import sys
from pathlib import Path

from embers import energy, sizing, tdc

BASELINE_STAGES = 15
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def read(log):
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main(folder):
    values = read(Path(folder) / "run.log")
    stages = {"main": sizing.read("design/sizing.toml")["main"]["stages"], "baseline": BASELINE_STAGES}
    for name, count in stages.items():
        try:
            cold, hot = values[f"{name}_mhz_20"], values[f"{name}_mhz_80"]
            current = (values[f"{name}_ua_20"] + values[f"{name}_ua_80"]) / 2
        except KeyError as missing:
            sys.exit(f"energy: the run printed no {missing.args[0]}")
        tc = (hot - cold) / 60 / ((cold + hot) / 2)
        conversion = energy.conversion(count, min(cold, hot), tc, current * 1e-6, 0.0,
                                       resolution=tdc.LIMIT_LSB, vin=energy.VIN)
        print(f"{name}_khz_per_c = {(hot - cold) / 60 * 1e3:.1f}")
        print(f"{name}_window_us = {conversion.window * 1e6:.3f}")
        print(f"{name}_energy_nj = {conversion.nj:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
