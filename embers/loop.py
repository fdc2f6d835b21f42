import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

CELL = "ember_ldo"
NET = "fb"
SPLIT = "fbp"
PORTS = {"vin": "vin", "vreg": "vreg", "vss": "0"}
VREG = 1.8
VREG_SPREAD = 0.2

START_HZ = 1e-4
STOP_HZ = 1e9
POINTS_PER_DECADE = 40
DC_TILT_DEG = 5.0
MINUTES = 20
DECK = "loop.sp"
LOG = "loop.log"
RAWS = ("voltage.raw", "current.raw")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I)


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Margins:
    pm_deg: float
    ugf_hz: float
    gain_db: float


# NETLIST
def statements(lines):
    """Yield the range of lines of each statement, its continuation lines included."""
    start = None
    for index, line in enumerate(lines):
        if line.startswith("+") and start is not None:
            continue
        if start is not None:
            yield start, index
        start = index
    if start is not None:
        yield start, len(lines)


def joined(lines, start, end):
    return " ".join([lines[start], *(line[1:] for line in lines[start + 1:end])])


def subckt(lines, cell):
    """The statements between .subckt CELL and its .ends."""
    found = [(start, end) for start, end in statements(lines)
             if joined(lines, start, end).lower().split()[:2] == [".subckt", cell.lower()]]
    if len(found) != 1:
        raise LoopError(f"the netlist holds {len(found)} definitions of .subckt {cell}, not one")
    head = found[0]
    body = []
    for start, end in statements(lines[head[1]:]):
        words = joined(lines, head[1] + start, head[1] + end).split()
        if words and words[0].lower() == ".ends":
            return head, body
        body.append((head[1] + start, head[1] + end))
    raise LoopError(f".subckt {cell} has no .ends")


def ports(text, cell=CELL):
    lines = text.splitlines()
    (start, end), _ = subckt(lines, cell)
    words = joined(lines, start, end).split()[2:]
    return words[:next((k for k, w in enumerate(words) if "=" in w or w.lower() == "params:"), len(words))]


def transistor(words):
    """The model and the drain, gate, source and body of a MOSFET statement, or None."""
    name = words[0].lower()
    if name.startswith("m") and len(words) >= 6:
        nodes, model = words[1:5], words[5]
    elif name.startswith("x"):
        positional = words[:next((k for k, w in enumerate(words) if "=" in w), len(words))]
        nodes, model = positional[1:-1], positional[-1]
    else:
        return None
    if len(nodes) != 4 or name.startswith("x") and "fet" not in model.lower():
        return None
    return model.lower(), [node.lower() for node in nodes]


def split_gate(text, cell=CELL, net=NET, split=SPLIT):
    """A copy of the netlist in which the one transistor of CELL whose gate is NET takes its gate from SPLIT.

    Parallel fingers of that transistor, as an extracted netlist may hold, all move to SPLIT.
    """
    lines = text.splitlines()
    _, body = subckt(lines, cell)
    found = []
    for start, end in body:
        words = joined(lines, start, end).split()
        if not words or words[0].startswith("*"):
            continue
        if split.lower() in (word.lower() for word in words[1:]):
            raise LoopError(f"{cell} already has a net {split}")
        device = transistor(words)
        if device and device[1][1] == net.lower():
            model, (drain, _, source, body_node) = device
            found.append(((start, end), words[0], (model, frozenset((drain, source)), body_node)))

    if not found:
        raise LoopError(f"no transistor of {cell} has its gate on {net}")
    if len({key for _, _, key in found}) > 1:
        names = ", ".join(name for _, name, _ in found)
        raise LoopError(f"{len(found)} transistors of {cell} have their gate on {net} ({names}), so the loop has no one place to break")

    for (start, end), _, _ in reversed(found):
        statement = re.sub(r"^(\S+\s+\S+\s+)\S+", rf"\g<1>{split}", joined(lines, start, end))
        lines[start:end] = [statement]
    return "\n".join(lines) + "\n"


# DOUBLE INJECTION
def injection(fb, fbp, first=()):
    """The probe between FB and FBP, the current source into FB and the two sweeps, each written to its own raw file.

    The first sweep drives the probe with AC 1 for Tv. The second holds it at 0 V and drives 1 A into FB for Ti.
    The control lines FIRST run before the sweeps.
    """
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    saved = f"v({fb}) v({fbp}) i(vprobe)"
    return "\n".join([
        f"vprobe {fbp} {fb} dc 0 ac 1",
        f"iinject 0 {fb} dc 0 ac 0",
        ".control",
        "set num_threads=1",
        *first,
        sweep,
        f"write {RAWS[0]} {saved}",
        "alter @vprobe[acmag]=0",
        "alter @iinject[acmag]=1",
        sweep,
        f"write {RAWS[1]} {saved}",
        ".endc",
    ]) + "\n"


def simulate(deck, folder, fb, fbp):
    """Run a deck that ends in injection(FB, FBP) and return its frequencies, Tv and Ti.

    We start ngspice ourselves rather than through embers.spice, which writes a .spiceinit into the folder.
    ngspice reads that file in place of the one signoff names in SPICE_USERINIT_DIR, and the kit's models
    then run without signoff's settings.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / DECK, folder / LOG
    raws = [folder / name for name in RAWS]
    for raw in raws:
        raw.unlink(missing_ok=True)
    path.write_text(deck)

    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder, capture_output=True,
                              text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise LoopError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice ran past {MINUTES} minutes in {folder}") from None

    text = (log.read_text(errors="replace") if log.exists() else "") + done.stdout + done.stderr
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    missing = [raw.name for raw in raws if not raw.exists()]
    if done.returncode or errors or missing:
        reason = errors[0] if errors else f"exit {done.returncode}, missing {', '.join(missing) or 'nothing'}"
        raise LoopError(f"ngspice failed in {folder}: {reason}")
    return ratios(*raws, fb, fbp)


def traces(path, names):
    """The named traces of a raw file, and its frequencies."""
    try:
        raw = RawRead(str(path), verbose=False)
        stored = {name.lower(): name for name in raw.get_trace_names()}
        waves = [np.asarray(raw.get_trace(stored[name.lower()]).get_wave(), dtype=complex)
                 for name in ("frequency", *names)]
    except (SpiceReadException, ValueError, IndexError, KeyError, OSError) as error:
        raise LoopError(f"{path} is not a readable AC raw file with {', '.join(names)}: {error}") from None
    if len({wave.size for wave in waves}) != 1 or waves[0].size < 2:
        raise LoopError(f"{path} holds traces of unequal or too few points")
    if not all(np.isfinite(wave).all() for wave in waves):
        raise LoopError(f"{path} holds a value that is not finite")
    return waves[0].real, waves[1:]


def ratios(voltage_raw, current_raw, fb, fbp):
    """Frequencies, Tv and Ti from the voltage and current runs of injection(FB, FBP)."""
    names = (f"v({fb})", f"v({fbp})", "i(vprobe)")
    frequency, (v_fb, v_fbp, _) = traces(voltage_raw, names)
    other, (held_fb, held_fbp, i_probe) = traces(current_raw, names)
    if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9):
        raise LoopError(f"{voltage_raw} and {current_raw} do not share one frequency sweep")
    if not np.allclose(held_fb, held_fbp, rtol=1e-6, atol=1e-12 * np.abs(held_fb).max()):
        raise LoopError(f"the probe carried AC in {current_raw}, so the current run injected no clean current")
    if (v_fbp == 0).any() or (i_probe == 0).any():
        raise LoopError(f"{voltage_raw} or {current_raw} holds a zero where Tv or Ti divides by it")

    # Each ratio is minus what returns from the divider side over what goes on into the gate side. Inside the
    # probe current flows from FBP to FB, so of the unit current injected into FB, -i(vprobe) goes on into the
    # gate and the divider side returns -(1 + i(vprobe)).
    tv = -v_fb / v_fbp
    onward = -i_probe
    returned = onward - 1
    ti = -returned / onward
    return frequency, tv, ti


def loop_gain(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


# MARGINS
def margins(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != gain.shape:
        raise LoopError("the loop gain needs two or more points, one for each frequency")
    if not (np.isfinite(frequency).all() and np.isfinite(gain).all()) or (gain == 0).any():
        raise LoopError("the loop gain holds a value that is not finite, or a zero")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise LoopError("the frequencies are not positive and rising")

    phase = np.unwrap(np.angle(gain))
    tilt = abs(math.remainder(math.degrees(phase[0]), 180))
    if tilt > DC_TILT_DEG:
        raise LoopError(f"the loop gain is {tilt:.1f} deg off the real axis at {frequency[0]:g} Hz, so the sweep does not reach DC")

    # A loop gain that is negative at DC starts at -180 deg, not +180. In ember_ldo the copy of the pass device
    # that feeds the amplifier's tail closes an inner loop of about unity gain, so the sign of the DC gain changes
    # from corner to corner. Where it is negative the broken loop has a right-half-plane pole and its phase rises
    # towards -90 deg, while the closed loop is stable. The margin read from -180 deg holds in both cases.
    phase -= 2 * np.pi * math.ceil((phase[0] - np.pi / 2) / (2 * np.pi))

    level = 20 * np.log10(np.abs(gain))
    above = level >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise LoopError(f"the loop gain never crosses 1 between {frequency[0]:g} and {frequency[-1]:g} Hz "
                        f"(from {level[0]:.1f} to {level[-1]:.1f} dB)")
    if crossings.size > 1:
        places = ", ".join(f"{frequency[k]:.3g}" for k in crossings)
        raise LoopError(f"the loop gain crosses 1 {crossings.size} times, near {places} Hz")
    k = crossings[0]
    if not above[k]:
        raise LoopError(f"the loop gain rises through 1 near {frequency[k]:.3g} Hz and never falls back")

    share = level[k] / (level[k] - level[k + 1])
    log_f = np.log10(frequency[k:k + 2])
    ugf = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return Margins(pm_deg=180 + math.degrees(crossing_phase), ugf_hz=float(ugf), gain_db=float(level[0]))


# BENCH
def amperes(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise LoopError(f"ILOAD {text!r} is not a SPICE number")
    value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    if value < 0:
        raise LoopError(f"ILOAD {text!r} is negative, but the load only sinks current from VREG")
    return value


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "").strip()
    if not value:
        raise LoopError(f"SIGNOFF_{name} is not set")
    return value


def deck(header, netlist, connections, vdd, iload):
    return "\n".join([
        f"{CELL} loop gain by double injection, VIN {vdd:g} V, load {iload:g} A",
        f".include {header}",
        f".include {netlist}",
        f"vin vin 0 {vdd:g}",
        f"iload vreg 0 {iload:g}",
        f"x1 {' '.join(connections)} {CELL}",
        ".option noopiter",
        f".nodeset v(vreg)={VREG:g}",
        injection(f"x1.{NET}", f"x1.{SPLIT}", ["op", "print v(vreg)"]).rstrip(),
        ".end",
    ]) + "\n"


def regulated(log):
    """VREG at the operating point, as the deck's control block printed it into LOG."""
    text = Path(log).read_text(errors="replace")
    match = re.search(r"(?m)^v\(vreg\)\s*=\s*(\S+)", text)
    if not match:
        raise LoopError(f"{log} does not give VREG at the operating point")
    vreg = float(match[1])
    if abs(vreg - VREG) > VREG_SPREAD:
        raise LoopError(f"VREG sits at {vreg:g} V at the operating point, so {CELL} is not regulating")
    return vreg


def bench():
    folder = Path(setting("DIR")).resolve()
    header = Path(setting("HEADER")).resolve()
    source = Path(setting("NETLIST"))
    vdd = float(setting("VDD"))
    iload = amperes(setting("ILOAD"))

    try:
        text = source.read_text()
    except OSError as error:
        raise LoopError(f"cannot read the netlist {source}: {error}") from None
    names = [port.lower() for port in ports(text)]
    if sorted(names) != sorted(PORTS):
        raise LoopError(f"{CELL} has ports {', '.join(names)}, not {', '.join(PORTS)}")
    edited = folder / f"{CELL}_{SPLIT}.spice"
    edited.write_text(split_gate(text))

    text = deck(header, edited, [PORTS[name] for name in names], vdd, iload)
    frequency, tv, ti = simulate(text, folder, f"x1.{NET}", f"x1.{SPLIT}")
    regulated(folder / LOG)
    return margins(frequency, loop_gain(tv, ti))


def main():
    try:
        result = bench()
    except LoopError as error:
        print(f"ldo_ac: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {result.pm_deg:.6g}")
    print(f"ugf_hz = {result.ugf_hz:.6g}")
    print(f"gain_db = {result.gain_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
