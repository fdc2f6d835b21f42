import os
import tomllib
from pathlib import Path

DEVICES = {
    "main": ("inverter_n", "inverter_p", "starver_n", "starver_p"),
    "enable": ("nand_n", "nand_p"),
    "aux": ("inverter_n", "inverter_p", "starver_n", "starver_p"),
}
RINGS = ("main", "aux")
LDO_TRANSISTORS = ("mirror", "cascode", "core", "native", "cascode_bias_p", "cascode_bias_n", "start", "start_sense", "gate_hold",
                   "sink", "tail", "bleeder", "copy", "input", "load", "pullup", "follower", "pass", "decoupling")
LDO_RESISTORS = ("ptat", "output_xhigh", "output_high", "divider_top", "divider_bottom")
LDO_CAPACITORS = ("feedforward", "miller")
RESISTOR_MODELS = ("res_xhigh_po_0p35", "res_high_po_0p35")
VREG = 1.8


class SizingError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    return Path(root)


def kit_models(kit, root=None):
    folder = (root or pdk_root()) / kit / "libs.ref" / "sky130_fd_pr" / "spice"
    if not folder.is_dir():
        raise SizingError(f"kit {kit} has no device models under {folder.parent.parent.parent}")
    names = set()
    for path in folder.glob("sky130_fd_pr__*.spice"):
        stem = path.name.removeprefix("sky130_fd_pr__").split(".")[0]
        names.add(stem.split("__")[0])
    return names


def _positive(where, value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizingError(f"{where} needs a positive {name} in um")
    return float(value)


def _device(section, key, entry, models, extra=()):
    where = f"[{section}] {key}"
    if entry is None:
        raise SizingError(f"{where} is missing")
    if not isinstance(entry, dict):
        raise SizingError(f"{where} is not a table")
    unknown = set(entry) - {"model", "w", "l", "nf", *extra}
    if unknown:
        raise SizingError(f"{where} has unknown keys {sorted(unknown)}")
    model = entry.get("model")
    if not isinstance(model, str):
        raise SizingError(f"{where} has no model")
    if model not in models:
        raise SizingError(f"{where}: the kit has no device {model}")
    device = {"model": model, "nf": entry.get("nf", 1)}
    for size in ("w", "l"):
        device[size] = _positive(where, entry.get(size), size)
    if isinstance(device["nf"], bool) or not isinstance(device["nf"], int) or device["nf"] < 1:
        raise SizingError(f"{where} needs a whole number of fingers")
    return device


def read(path, root=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None

    kit = data.get("kit")
    if not isinstance(kit, str):
        raise SizingError(f"{path} names no kit")
    models = kit_models(kit, root)

    sizing = {"kit": kit}
    for section, keys in DEVICES.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizingError(f"{path} has no [{section}] table")
        sizing[section] = {key: _device(section, key, table.get(key), models) for key in keys}
    for ring in RINGS:
        stages = data[ring].get("stages")
        if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
            raise SizingError(f"[{ring}] stages must be an odd whole number of 3 or more")
        sizing[ring]["stages"] = stages
    sizing["aux"]["bias"] = _bias(data["aux"].get("bias"), path)
    if "ldo" in data:
        sizing["ldo"] = _ldo(data["ldo"], models)
    return sizing


def _ldo(table, models):
    if not isinstance(table, dict):
        raise SizingError("[ldo] is not a table")
    known = set(LDO_TRANSISTORS) | set(LDO_RESISTORS) | set(LDO_CAPACITORS) | {"pnp_ratio"}
    if set(table) - known:
        raise SizingError(f"[ldo] has unknown keys {sorted(set(table) - known)}")
    ldo = {}
    for key in LDO_TRANSISTORS:
        extra = ("count",) if key == "decoupling" else ()
        ldo[key] = _device("ldo", key, table.get(key), models, extra)
        if extra:
            count = table[key].get("count")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise SizingError("[ldo] decoupling needs a whole count of 1 or more")
            ldo[key]["count"] = count
    for key in LDO_RESISTORS:
        entry = table.get(key)
        if not isinstance(entry, dict) or set(entry) != {"model", "l"}:
            raise SizingError(f"[ldo] {key} needs exactly a model and a length")
        if entry["model"] not in RESISTOR_MODELS or entry["model"] not in models:
            raise SizingError(f"[ldo] {key}: {entry['model']} is not a high-resistance poly of the kit")
        ldo[key] = {"model": entry["model"], "l": _positive(f"[ldo] {key}", entry["l"], "l")}
    for key in LDO_CAPACITORS:
        entry = table.get(key)
        if not isinstance(entry, dict) or set(entry) != {"w", "l"}:
            raise SizingError(f"[ldo] {key} needs exactly a width and a length")
        ldo[key] = {side: _positive(f"[ldo] {key}", entry[side], side) for side in ("w", "l")}
    ratio = table.get("pnp_ratio")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2:
        raise SizingError("[ldo] pnp_ratio must be a whole number of 2 or more")
    ldo["pnp_ratio"] = ratio
    return ldo


def _bias(table, path):
    if not isinstance(table, dict):
        raise SizingError(f"{path} has no [aux.bias] table")
    bias = {}
    for key in ("vbiasn", "vbiasp"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < VREG:
            raise SizingError(f"[aux.bias] {key} must be a voltage between 0 and {VREG} V")
        bias[key] = float(value)
    return bias


def tcl(sizing):
    lines = []
    for key, value in sizing.get("ldo", {}).items():
        if isinstance(value, dict):
            lines += [f"set ember(ldo,{key},{field}) {number}" for field, number in value.items()]
        else:
            lines.append(f"set ember(ldo,{key}) {value}")
    for section in DEVICES:
        for key, value in sizing[section].items():
            if key == "stages":
                lines.append(f"set ember({section},stages) {value}")
                continue
            if key == "bias":
                lines += [f"set ember({section},bias,{name}) {volts}" for name, volts in value.items()]
                continue
            for field in ("model", "w", "l", "nf"):
                lines.append(f"set ember({section},{key},{field}) {value[field]}")
    return "\n".join(lines) + "\n"


def aux_biases(sizes):
    """The sized V_BIASP and V_BIASN of the auxiliary ring."""
    return sizes["aux"]["bias"]["vbiasp"], sizes["aux"]["bias"]["vbiasn"]


# WRITING
HEADER = """\
# Generated by embers size from the device sweeps in design/devices and design/ldo, the LDO's
# reference trim, the matching search in design/matching and the main ring search in
# design/main_ring. Embers writes [main], the auxiliary ring's devices, [aux.bias] and the LDO's
# PTAT and output resistors, divider, pass device, adaptive copy, tail, bleeder, compensation and
# decoupling count. [enable] and the LDO's other devices are carried over unchanged.
"""


def _written(entry):
    fields = [f'model = "{entry["model"]}"'] if "model" in entry else []
    fields += [f"{side} = {entry[side]:g}" for side in ("w", "l") if side in entry]
    if entry.get("nf", 1) != 1:
        fields.append(f'nf = {entry["nf"]}')
    if "count" in entry:
        fields.append(f'count = {entry["count"]}')
    return "{ " + ", ".join(fields) + " }"


def text(sizing_path, chosen, ldo=None, main=None):
    """The sizing file's text. chosen holds the auxiliary devices and [aux.bias], and main the [main] table of
    the main ring search."""
    current = read(sizing_path)
    if main:
        current = {**current, **main}
    lines = [HEADER.rstrip("\n"), f'kit = "{current["kit"]}"', ""]
    for section in DEVICES:
        lines.append(f"[{section}]")
        if section in RINGS:
            lines.append(f"stages = {current[section]['stages']}")
        for key in DEVICES[section]:
            entry = chosen[key] if section == "aux" and key in chosen else current[section][key]
            lines.append(f"{key} = {_written(entry)}")
        lines.append("")
    lines.append("[aux.bias]")
    lines.append(f"vbiasn = {chosen['bias']['vbiasn']:.3f}")
    lines.append(f"vbiasp = {chosen['bias']['vbiasp']:.3f}")
    ldo = ldo or current.get("ldo")
    if ldo:
        lines += ["", "[ldo]", f"pnp_ratio = {ldo['pnp_ratio']}"]
        lines += [f"{key} = {_written(ldo[key])}" for key in
                  LDO_TRANSISTORS + LDO_RESISTORS + LDO_CAPACITORS]
    return "\n".join(lines) + "\n"
