import argparse
import sys
from pathlib import Path

from embers import (aux_search, auxiliary, bias, calibrate, devices, energy, ldo, optimise, ring_data, ring_model,
                    ring_search, sizing, spice, starver_choice, tdc)

ERRORS = (sizing.SizingError, devices.DeviceError, bias.BiasError, auxiliary.RingError, spice.SpiceError,
          starver_choice.StarverError, calibrate.CalibrationError, ring_data.DataError, aux_search.MatchingError,
          ldo.LdoError, ring_model.RingError, ring_search.SearchError, optimise.OptimiseError, tdc.TdcError,
          energy.EnergyError)


def write_tcl(args):
    text = sizing.tcl(sizing.read(args.sizing))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


# CHARACTERISATION RUNS
def characterise(args):
    spice.reuse = args.reuse
    return args.runs[args.what](args)


def device_data(args):
    data = devices.characterise(Path(args.work) / "devices", threads=args.jobs)
    for flavour, table in data.items():
        devices.write(devices.sweep_path(args.devices, flavour), table)
    print(f"sweeps of {', '.join(data)} written to {args.devices}")


def draw_data(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "draws" / args.label
    records = ring_data.read_records(Path(args.calibration) / "rings.csv")
    if args.nominal:
        records = [r for r in records if r.ring == "main"] + ring_data.read_records(args.nominal)
    pair = tuple(args.pair) if args.pair else calibrate.read_rule(Path(args.calibration) / "rule.toml").pair
    netlists = {ring: auxiliary.netlist(sizes, work / "netlists", cell) for ring, cell in ring_data.CELLS.items()}
    found = aux_search.characterise(netlists, sizing.aux_biases(sizes), records, pair, work, args.jobs,
                                    groups=not args.all_only)
    folder = Path(args.matching)
    for name, data in found.items():
        drawn = "every device drawn" if name == "all" else f"only the {name} drawn"
        generator = f"embers characterise draws --label {args.label}, pair {pair[0]} and {pair[1]}, {drawn}"
        ring_data.write_records(folder / f"{args.label}_{name}.csv", data, generator)
        print(f"{len(data)} runs with {drawn} written to {folder / (args.label + '_' + name + '.csv')}")


def ring_grid_data(args):
    runs = ring_model.run(ring_model.grid(), devices.CORNERS, Path(args.work) / "ring_grid", threads=args.jobs,
                          steps=ring_model.GRID_STEPS)
    ring_model.write_runs(Path(args.main_ring) / "grid.csv", runs, "embers characterise ring-grid")


def ring_drive_data(args):
    tables = ring_model.drive_sweeps(Path(args.work) / "ring_drive", args.jobs)
    ring_model.write_drive(Path(args.main_ring) / "drive.csv", tables, "embers characterise ring-drive")


def ldo_data(args):
    ldo.write(Path(args.ldo) / "devices.csv", ldo.characterise(Path(args.work) / "ldo", args.jobs))


def ldo_reference_data(args):
    sizes = sizing.read(args.sizing)
    start = ldo.design(ldo.read(Path(args.ldo) / "devices.csv"), ldo.sized(sizes)).sizes

    def netlister(ldo_sizes, folder):
        return auxiliary.netlist({**sizes, "ldo": ldo_sizes}, folder, "ember_ldo")

    rows = ldo.trim(start, netlister, Path(args.work) / "ldo_reference", args.jobs)
    ldo.write_trim(Path(args.ldo) / "reference.csv", rows)


RUNS = {"devices": device_data, "draws": draw_data, "ring-grid": ring_grid_data, "ring-drive": ring_drive_data,
        "ldo": ldo_data, "ldo-reference": ldo_reference_data}


# SEARCHES AND SIZES
def match(args):
    spice.reuse = args.reuse
    sizes = sizing.read(args.sizing)
    folder = Path(args.matching)
    pair = calibrate.read_rule(Path(args.calibration) / "rule.toml").pair
    draws = {name: aux_search.read_draws(folder, "landed", name) for name in ("all", *aux_search.AUX_GROUPS)}
    spreads = aux_search.group_spreads(draws, pair, "tt")
    work = Path(args.work) / "match"
    rows = aux_search.screen(sizes, args.devices, spreads, pair, work / "screen", args.jobs)
    landed = aux_search.landed_name(sizes)
    rows = {landed: rows[landed], **{n: r for n, r in rows.items() if n != landed}}
    aux_search.write_candidates(folder / "candidates.csv", rows, f"embers match, pair {pair[0]} and {pair[1]} at tt")
    names = aux_search.shortlist(rows, landed)
    found = aux_search.draw_search(rows, names, sizes, pair, work / "draws", args.jobs)
    for name, data in found.items():
        ring_data.write_records(folder / "search" / f"{name}.csv", data,
                                f"embers match, candidate {name} at tt, pair {pair[0]} and {pair[1]}")
    print(f"{len(rows)} candidates screened, {len(names)} drawn: {', '.join(names)}")


def size(args):
    sizes = sizing.read(args.sizing)
    pair = calibrate.read_rule(Path(args.calibration) / "rule.toml").pair
    row = aux_search.read_candidates(Path(args.matching) / "candidates.csv")[aux_search.chosen(args.matching, pair)]
    devices_ = aux_search.candidate_devices(sizes, row)
    vbp, vbn = aux_search.candidate_biases(sizes, devices_, args.devices)
    chosen = {**devices_, "bias": {"vbiasp": vbp, "vbiasn": vbn}}
    problem, result, _ = ring_search.searched(str(Path(args.main_ring).resolve()))
    main_ring = problem.ring_of(ring_search.drawn(problem, result.point))
    text = sizing.text(args.sizing, chosen, ldo.committed_design(args.ldo, sizes).sizes,
                       ring_search.sizes_of(main_ring))
    if args.check:
        if Path(args.sizing).read_text() != text:
            print(f"embers: {args.sizing} differs from a fresh embers size", file=sys.stderr)
            return 1
        print(f"{args.sizing} matches a fresh embers size")
        return 0
    Path(args.sizing).write_text(text)
    return 0


# CALIBRATION
def run_calibration(args):
    readings = calibrate.read_readings(args.readings)
    extra = {"rule": calibrate.read_rule(args.rule)} if args.engine == "corrected" else {}
    result = calibrate.ENGINES[args.engine].calibrate(readings, args.main_code, **extra)
    trim = " and ".join(str(c) for c in result.trim) if isinstance(result.trim, tuple) else str(result.trim)
    gain = (result.t_a1 - result.t0) / (result.m1 - result.m0)
    print(f"engine {result.engine}, main code as {result.main_code}")
    print(f"T0 {result.t0 - calibrate.KELVIN:.3f} C, T_A1 {result.t_a1 - calibrate.KELVIN:.3f} C")
    print(f"code {trim}, residual {result.residual:+.3e}")
    print(f"gain {gain:.6g} K a code unit, offset {result.t0 - gain * result.m0 - calibrate.KELVIN:.6g} C")


# COMMAND LINE
def main(argv=None, studies=None):
    """The command line. studies, when given, adds the study commands, their characterisation runs and their
    errors."""
    parser = argparse.ArgumentParser(prog="embers")
    commands = parser.add_subparsers(dest="command", required=True)

    tcl = commands.add_parser("tcl", help="write the sizes as a Tcl array for xschem and Magic")
    tcl.add_argument("sizing", nargs="?", default="design/sizing.toml")
    tcl.add_argument("-o", "--output", default="build/sizing.tcl")
    tcl.set_defaults(run=write_tcl)

    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--sizing", default="design/sizing.toml")
    common.add_argument("--devices", default="design/devices", help="folder of the committed device sweeps")
    common.add_argument("--rings", default="design/aux_ring", help="folder of the committed ring records")
    common.add_argument("--ldo", default="design/ldo", help="folder of the LDO's sweeps and reference trim")
    common.add_argument("--main-ring", default="design/main_ring", help="folder of the main ring search's runs")

    runs = {**RUNS, **(studies.RUNS if studies else {})}
    run = commands.add_parser("characterise", parents=[common], help="ngspice sweeps of the starvers or the auxiliary ring")
    run.add_argument("what", choices=list(runs))
    run.add_argument("--set", choices=["training", "unseen", "extracted", "supply", "slipped"], default="training",
                     help="which runs of the matched ring's calibration data the calibration-draws take")
    run.add_argument("--matched-calibration", default="design/matched_calibration",
                     help="folder of the matched ring's calibration data")
    run.add_argument("--view", default="schematic", help="name of the ring's netlist view")
    run.add_argument("--netlist", help="ember_ring_aux or, for main-ring, ember_ring_main netlist, by default the schematic's")
    run.add_argument("--work", default="build/characterise", help="run folders")
    run.add_argument("--calibration", default="design/calibration", help="folder of the calibration data set")
    for which, cell in ring_data.CELLS.items():
        run.add_argument(f"--extracted-{which}", default=f"build/signoff/ember_monitor/netlists/{cell}.spice",
                         help=f"extracted {cell} netlist")
    run.add_argument("--matching", default="design/matching", help="folder of the mismatch draws")
    run.add_argument("--joint", default="design/joint_calibration",
                     help="folder of the calibration data with the LDO's own VREG")
    run.add_argument("--ldo-netlist", default="build/netlist/ember_ldo.spice", help="ember_ldo netlist")
    run.add_argument("--noise", default="design/count_noise", help="folder of the noise runs")
    run.add_argument("--cores", default="design/reference_cores", help="folder of the reference cores' runs")
    run.add_argument("--main-netlist", help="ember_ring_main netlist of the calibration draws and the second route, "
                                            "by default the schematic's")
    run.add_argument("--label", default="landed", help="name of the ring in the draw files")
    run.add_argument("--pair", type=int, nargs=2, help="pair of codes of the draws, by default the rule's")
    run.add_argument("--nominal",
                     help="auxiliary runs at the corners that set the draws' periods, by default rings.csv")
    run.add_argument("--all-only", action="store_true", help="draw every device at once, no group at a time")
    run.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side, one thread each")
    run.add_argument("--reuse", action="store_true", help="read again the runs of an earlier call whose decks are unchanged")
    run.set_defaults(run=characterise, runs=runs)

    cal = commands.add_parser("calibrate", help="calibrate one die from its readings")
    cal.add_argument("readings", help="CSV of step,ring,code,count,temp_c")
    cal.add_argument("--engine", choices=sorted(calibrate.ENGINES), default="printed")
    cal.add_argument("--rule", default="design/matched_calibration/rule.toml",
                     help="correction rule of the corrected engine, with its separations")
    cal.add_argument("--main-code", choices=["counts", "period"], default="period")
    cal.set_defaults(run=run_calibration)

    matched = commands.add_parser("match", parents=[common], help="search the auxiliary ring's sizes for matching")
    matched.add_argument("--calibration", default="design/calibration", help="folder of the calibration data set")
    matched.add_argument("--matching", default="design/matching", help="folder of the mismatch draws")
    matched.add_argument("--work", default="build/characterise", help="run folders")
    matched.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side, one thread each")
    matched.add_argument("--reuse", action="store_true",
                         help="read again the runs of an earlier call whose decks are unchanged")
    matched.set_defaults(run=match)

    if studies:
        studies.add(commands, common)

    sizes = commands.add_parser("size", parents=[common], help="write the auxiliary ring's and the LDO's sizes")
    sizes.add_argument("--check", action="store_true", help="fail when the committed file differs from a fresh run")
    sizes.add_argument("--calibration", default="design/calibration", help="folder of the calibration data set")
    sizes.add_argument("--matching", default="design/matching", help="folder of the matching search")
    sizes.set_defaults(run=size)

    args = parser.parse_args(argv)
    errors = ERRORS + (studies.ERRORS if studies else ())
    try:
        return args.run(args) or 0
    except errors as error:
        print(f"embers: {error}", file=sys.stderr)
        return 1
