import math

from embers import auxiliary, bias, devices

VREG = auxiliary.VREG

# PMOS starver current at its flat bias, tt and 50 C, at |V_DS| 0.9 V. It keeps the
# auxiliary ring within its 20 uA target.
STARVER_CURRENT = 2e-6

# NMOS over PMOS starver current at their flat biases. The split study in the
# auxiliary-bias note shows why the PMOS starver carries the period.
SPLIT = 2.0

MIN_WIDTH = 0.42
FINGER_WIDTH = 4.0


class StarverError(Exception):
    pass


def tables(folder, flavours=devices.FLAVOURS):
    return {flavour: devices.read(devices.sweep_path(folder, flavour)) for flavour in flavours}


def width_for(current, per_um, even=False):
    """Total width in um and fingers for a drain current, each finger 0.42 to 4 um on a 0.01 um step.

    The auxiliary stage draws its NMOS starver with an even number of fingers, so that
    VSS lies on both cell edges.
    """
    width = current / per_um
    fingers = max(1, math.ceil(width / FINGER_WIDTH - 1e-9))
    if even:
        fingers += fingers % 2
    finger = max(MIN_WIDTH, math.ceil(width / fingers * 100 - 1e-6) / 100)
    return round(finger * fingers, 2), fingers


# STARVERS FROM THE SWEEPS
def choose(folder):
    """The starvers, their widths and the tt biases, from the committed sweeps. This rule sized the landed ring.
    embers size now takes the auxiliary devices and biases from the matching search."""
    data = tables(folder)
    solutions = bias.solve_all(data)
    p_key = bias.choose(solutions, "p")
    n_key = bias.choose(solutions, "n")
    p_tt, n_tt = solutions[p_key]["tt"], solutions[n_key]["tt"]

    p_per_um = bias.current_per_um(data[p_key[0]][("tt", p_key[1])], p_tt.stationary)
    n_per_um = bias.current_per_um(data[n_key[0]][("tt", n_key[1])], n_tt.stationary)
    p_width, p_fingers = width_for(STARVER_CURRENT, p_per_um)
    n_width, n_fingers = width_for(SPLIT * STARVER_CURRENT, n_per_um, even=True)
    return {
        "starver_p": {"model": p_key[0], "w": p_width, "l": p_key[1], "nf": p_fingers},
        "starver_n": {"model": n_key[0], "w": n_width, "l": n_key[1], "nf": n_fingers},
        "bias": {"vbiasp": round(VREG - p_tt.stationary, 3), "vbiasn": round(n_tt.stationary, 3)},
    }


# BIASES OF THE DRAWN STARVERS
def solved_biases(sizes, folder, corners=devices.CORNERS):
    """V_BIASP and V_BIASN from the fitted models of the drawn starvers, at each of the corners."""
    p, n = sizes["aux"]["starver_p"], sizes["aux"]["starver_n"]
    data = tables(folder, {p["model"], n["model"]})
    biases = {}
    for corner in corners:
        points = []
        for entry in (p, n):
            currents = data[entry["model"]].get((corner, entry["l"]))
            if currents is None:
                raise StarverError(f"the sweeps hold no {entry['model']} L {entry['l']:g} at {corner}")
            solution = bias.solve(entry["model"], entry["l"], corner, currents)
            if solution.failure is not None:
                raise StarverError(f"{entry['model']} L {entry['l']:g} at {corner}: {solution.failure}")
            points.append(solution.stationary)
        biases[corner] = (VREG - points[0], points[1])
    return biases
