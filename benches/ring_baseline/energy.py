import os
import re
import sys
from pathlib import Path

from embers import energy, tdc

RINGS = {"main": 21, "baseline": 15}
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
    for name, stages in RINGS.items():
        try:
            f20, f80 = values[f"{name}_mhz_20"], values[f"{name}_mhz_80"]
            i20, i80 = values[f"{name}_ua_20"], values[f"{name}_ua_80"]
        except KeyError as missing:
            sys.exit(f"energy: the run printed no {missing.args[0]}")
        tc = (f80 - f20) / 60 / ((f20 + f80) / 2)
        conversion = energy.conversion(stages, min(f20, f80), tc, (i20 + i80) / 2 * 1e-6, 0.0,
                                       resolution=tdc.LIMIT_LSB, vin=energy.VIN)
        print(f"{name}_khz_per_c = {(f80 - f20) / 60 * 1e3:.1f}")
        print(f"{name}_window_us = {conversion.window * 1e6:.3f}")
        print(f"{name}_energy_nj = {conversion.nj:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
