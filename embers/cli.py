import argparse
import sys
from pathlib import Path

from embers import (auxiliary, bias, calibrate, calibration_study, correction, devices, energy, ldo, main_ring,
                    matched_calibration, matching, optimise, report, ring, ring_data, sizing, spice, study, tdc)


def write_tcl(args):
    text = sizing.tcl(sizing.read(args.sizing))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


def characterise(args):
    spice.reuse = args.reuse
    if args.what == "devices":
        data = devices.characterise(Path(args.work) / "devices", threads=args.jobs)
        for flavour, table in data.items():
            devices.write(devices.sweep_path(args.devices, flavour), table)
        print(report.fits(bias.solve_all(study.tables(args.devices))))
    elif args.what == "ring":
        netlist = args.netlist or "build/netlist/ember_ring_aux.spice"
        records = study.ring(args.sizing, args.devices, netlist, Path(args.work) / f"ring_{args.view}", args.jobs)
        auxiliary.write_records(Path(args.rings) / f"{args.view}.csv", records,
                                f"embers characterise ring --view {args.view} from {netlist}")
        print(report.ring(records, args.view))
    elif args.what == "split":
        records = study.split(args.sizing, args.devices, Path(args.work) / "split", args.jobs)
        auxiliary.write_records(Path(args.rings) / "split.csv", records, "embers characterise split")
        print(report.ring(records, "split"))
    elif args.what == "slips":
        records = study.slips(args.sizing, args.devices, Path(args.work) / "slips", args.jobs)
        auxiliary.write_records(Path(args.rings) / "slips.csv", records, "embers characterise slips")
        print(report.slips(records, args.sizing, args.devices))
    elif args.what == "calibration":
        return calibration_data(args)
    elif args.what == "supply":
        supply_data(args)
    elif args.what == "midpoints":
        midpoint_data(args)
    elif args.what in ("unseen", "searched"):
        pair_data(args)
    elif args.what == "starvers":
        return starver_data(args)
    elif args.what == "slipped":
        slipped_data(args)
    elif args.what == "draws":
        draw_data(args)
    elif args.what == "matched":
        matched_data(args)
    elif args.what == "calibration-draws":
        calibration_draws(args)
    elif args.what == "ring-grid":
        runs = ring.run(ring.grid(), devices.CORNERS, Path(args.work) / "ring_grid", threads=args.jobs, steps=ring.GRID_STEPS)
        ring.write_runs(Path(args.main_ring) / "grid.csv", runs, "embers characterise ring-grid")
    elif args.what == "main-ring":
        candidate = main_ring.chosen_ring(sizing.read(args.sizing))
        netlist = args.netlist or "build/netlist/ember_ring_main.spice"
        runs = main_ring.check_runs(candidate, netlist, Path(args.work) / f"main_ring_{args.view}", args.jobs,
                                    draws=args.view == "schematic")
        if args.view == "schematic":
            runs += main_ring.reference_runs(Path(args.work) / "main_ring_references", args.jobs)
        ring.write_runs(Path(args.main_ring) / f"chosen_{args.view}.csv", runs,
                        f"embers characterise main-ring --view {args.view} from {netlist}")
    elif args.what == "ring-drive":
        tables = ring.drive_sweeps(Path(args.work) / "ring_drive", args.jobs)
        ring.write_drive(Path(args.main_ring) / "drive.csv", tables, "embers characterise ring-drive")
    elif args.what == "ldo":
        ldo.write(Path(args.ldo) / "devices.csv", ldo.characterise(Path(args.work) / "ldo", args.jobs))
    elif args.what == "ldo-reference":
        sizes = sizing.read(args.sizing)
        start = ldo.design(ldo.read(Path(args.ldo) / "devices.csv"), _ldo_sizes(sizes)).sizes

        def netlister(ldo_sizes, folder):
            return auxiliary.netlist({**sizes, "ldo": ldo_sizes}, folder, "ember_ldo")

        rows = ldo.trim(start, netlister, Path(args.work) / "ldo_reference", args.jobs)
        ldo.write_trim(Path(args.ldo) / "reference.csv", rows)


def _ldo_sizes(sizes):
    if "ldo" not in sizes:
        raise ldo.LdoError("the sizing file has no [ldo] table")
    return sizes["ldo"]


def ldo_design(args):
    """The LDO's sizes from the committed sweeps and reference trim."""
    folder = Path(args.ldo)
    return ldo.design(ldo.read(folder / "devices.csv"), _ldo_sizes(sizing.read(args.sizing)),
                      ldo.read_trim(folder / "reference.csv"))


def ldo_report(args):
    print(report.ldo(ldo_design(args)))


def supply_data(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "supply"
    folder = Path(args.calibration)
    records = ring_data.read_records(folder / "rings.csv")
    codes = ring_data.read_codes(folder / "codes.toml")
    netlists = {}
    for ring, cell in ring_data.CELLS.items():
        schematic = auxiliary.netlist(sizes, work / "netlists", cell)
        netlists[ring] = {corner: schematic for corner in devices.CORNERS}
    data = ring_data.supply(netlists, records, codes, work, args.jobs)
    ring_data.write_records(folder / "supply.csv", data,
                            f"embers characterise supply, VREG and both taps {1 + ring_data.SUPPLY_STEP:g} times nominal")
    low = ring_data.supply(netlists, records, codes, work / "low", args.jobs, step=-ring_data.SUPPLY_STEP, check=True)
    ring_data.write_records(folder / "supply_low.csv", low,
                            f"embers characterise supply, VREG and both taps {1 - ring_data.SUPPLY_STEP:g} times nominal")
    print(f"{len(data)} supply runs and {len(low)} at the lower step written to {folder}")


def midpoint_data(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "midpoints"
    folder = Path(args.calibration)
    schematic = auxiliary.netlist(sizes, work / "netlists", ring_data.CELLS["aux"])
    data = ring_data.midpoints({corner: schematic for corner in devices.CORNERS},
                               ring_data.read_records(folder / "rings.csv"), work, args.jobs)
    ring_data.write_records(folder / "midpoints.csv", data, "embers characterise midpoints")
    print(f"{len(data)} midpoint runs written to {folder}")


def pair_data(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / args.what
    folder = Path(args.calibration)
    records = ring_data.read_records(folder / "rings.csv")
    if args.what == "unseen":
        design = ring_data.read_codes(folder / "codes.toml")["design"]
        pair, variants, main = (design, design + ring_data.PAIR_STEP), ring_data.unseen_variants(), True
    else:
        pair = correction.searched_pair(correction.training_dies(records)[:len(ring_data.CORNERS)])
        variants, main = list(correction.TRAINING) + ring_data.unseen_variants(), False
    netlists = {}
    for ring, cell in ring_data.CELLS.items():
        schematic = auxiliary.netlist(sizes, work / "netlists", cell)
        netlists[ring] = {variant: schematic for variant in variants}
    biases = sizing.aux_biases(sizes)
    data = ring_data.pair_runs(netlists, biases, records, variants, pair, work, args.jobs, main)
    ring_data.write_records(folder / f"{args.what}.csv", data, f"embers characterise {args.what}, pair {pair[0]} "
                                                               f"and {pair[1]}")
    print(f"{len(data)} runs at codes {pair[0]} and {pair[1]} written to {folder / (args.what + '.csv')}")


def starver_data(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "starvers"
    folder = Path(args.calibration)
    schematic = auxiliary.netlist(sizes, work / "netlists", ring_data.CELLS["aux"])
    netlists = {corner: schematic for corner in devices.CORNERS}
    biases = sizing.aux_biases(sizes)
    for line in ring_data.SPLIT_LINES:
        data, stopped = ring_data.split_runs(netlists, biases, line, work / line, args.jobs)
        ring_data.write_records(folder / f"starver_{line}.csv", data,
                                f"embers characterise starvers, only the {line} starver on the DAC line")
        print(f"{len(data)} runs with only the {line} starver on the DAC line written to {folder}")
        for point in stopped:
            print(f"stopped: {line} {point.variant} {point.temp:g} C code {point.code}")
    return 0


def slipped_data(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "slipped"
    folder = Path(args.calibration)
    records = ring_data.read_records(folder / "rings.csv")
    rule = calibrate.read_rule(folder / "rule.toml")
    biases = sizing.aux_biases(sizes)
    for name, starvers in study.slip_candidates(sizes).items():
        if not starvers:
            continue
        netlist = study.variant_netlist(sizes, work, name, **starvers)
        data = ring_data.pair_runs({"aux": {"tt": netlist}}, biases, records, ["tt"], rule.pair, work / name, args.jobs,
                                   main=False)
        ring_data.write_records(folder / f"slipped_{name}.csv", data,
                                f"embers characterise slipped, {name} at tt, pair {rule.pair[0]} and {rule.pair[1]}")
        print(f"{len(data)} runs of the {name} ring written to {folder}")


def draw_data(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "draws" / args.label
    records = ring_data.read_records(Path(args.calibration) / "rings.csv")
    if args.nominal:
        records = [r for r in records if r.ring == "main"] + ring_data.read_records(args.nominal)
    pair = tuple(args.pair) if args.pair else calibrate.read_rule(Path(args.calibration) / "rule.toml").pair
    netlists = {ring: auxiliary.netlist(sizes, work / "netlists", cell) for ring, cell in ring_data.CELLS.items()}
    found = matching.characterise(netlists, sizing.aux_biases(sizes), records, pair, work, args.jobs,
                                  groups=not args.all_only)
    folder = Path(args.matching)
    for name, data in found.items():
        drawn = "every device drawn" if name == "all" else f"only the {name} drawn"
        generator = f"embers characterise draws --label {args.label}, pair {pair[0]} and {pair[1]}, {drawn}"
        ring_data.write_records(folder / f"{args.label}_{name}.csv", data, generator)
        print(f"{len(data)} runs with {drawn} written to {folder / (args.label + '_' + name + '.csv')}")


def matched_data(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "matched"
    folder = Path(args.matching)
    biases = sizing.aux_biases(sizes)
    netlist = auxiliary.netlist(sizes, work / "netlist", ring_data.CELLS["aux"])
    estimates = matching.corner_estimates(netlist, biases, work / "estimate", args.jobs)
    grid = matching.corner_grid(netlist, biases, estimates, work / "grid", args.jobs)
    pair = correction.searched_pair(matching.grid_dies(grid))
    temps, halved = matching.pair_temperature_runs(netlist, biases, estimates, pair, work / "pair", args.jobs)
    generator = f"embers characterise matched, pair {pair[0]} and {pair[1]}"
    repeated = {(r.variant, r.temp, r.code) for r in temps}
    grid = [r for r in grid if (r.variant, r.temp, r.code) not in repeated]
    ring_data.write_records(folder / "matched_corners.csv", grid + temps, generator)
    ring_data.write_records(folder / "matched_halved.csv", halved, f"{generator}, at half the time step")
    flats = {c: ring_data.estimated_flat(estimates, c) for c in devices.CORNERS}
    leaks = matching.leakage(netlist, biases, pair[0], work / "leakage", threads=args.jobs)
    lines = [f"# Generated by {generator}, flat codes from the estimate runs and leakage at 80 C. Do not edit.",
             f"pair = [{pair[0]}, {pair[1]}]"]
    lines += [f"flat_{c} = {'nan' if flats[c] is None else flats[c]}" for c in devices.CORNERS]
    lines += [f"leakage_na_{c} = {leaks[c]:.3f}" for c in devices.CORNERS]
    (folder / "matched.toml").write_text("\n".join(lines) + "\n")
    print(f"pair {pair[0]} and {pair[1]}, {len(grid) + len(temps)} runs written to {folder}")


def calibration_draws(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "calibration_draws" / args.set
    folder = Path(args.matched_calibration)
    biases = sizing.aux_biases(sizes)
    pair = tuple(matching.read_matched(Path(args.matching) / "matched.toml")["pair"])
    nominal = matched_calibration.nominal_records(args.calibration, args.matching)
    period = matching.nominal_period(nominal)
    schematic = {ring: auxiliary.netlist(sizes, work / "netlists", cell) for ring, cell in ring_data.CELLS.items()}
    generator = f"embers characterise calibration-draws --set {args.set}, pair {pair[0]} and {pair[1]}"
    if args.set in ("unseen", "extracted"):
        rule = calibrate.read_rule(folder / "rule.toml")
        _, _, _, line = matched_calibration.fit_rule(matched_calibration.read_training(folder), pair)
        worst = matched_calibration.worst_corner(line, matched_calibration.lowest_t1(rule))
    if args.set == "slipped":
        entry = study.slip_candidates(sizes)["nmos_tenth"]["starver_n"]
        name = matched_calibration.slip_name(entry, "nmos")
        netlist = study.variant_netlist(sizes, work, name, starver_n=entry)
        points = matched_calibration.die_points("tt", pair, biases)["aux"]
        estimates = ring_data.two_passes("aux", {"tt": netlist}, points, work / "estimate", args.jobs)
        found = ring_data.run_points("aux", {"tt": netlist}, points,
                                     {p: 1e-6 / mhz for p, (mhz, _, _) in estimates.items()}, work / "aux",
                                     args.jobs, steps=matching.MATCHED_STEPS, by_variant=True)
        path = folder / f"slipped_{name}.csv"
        ring_data.write_records(path, ring_data.measured_records(found),
                                f"{generator}, the NMOS starver at {matched_calibration.slip_label(entry)} at tt")
        print(f"{len(found)} runs of the slipped ring written to {path}")
        return
    vreg = ring_data.VREG
    if args.set == "training":
        variants, netlists = matched_calibration.training_variants(), schematic
    elif args.set == "unseen":
        variants, netlists = matched_calibration.unseen_variants(worst), schematic
        generator += f", worst corner {worst}"
    elif args.set == "extracted":
        variants = matched_calibration.extracted_variants(worst)
        netlists = {ring: Path(getattr(args, f"extracted_{ring}")) for ring in ring_data.CELLS}
        for ring, path in netlists.items():
            if not path.is_file():
                raise ring_data.DataError(f"no extracted {ring_data.CELLS[ring]} at {path}")
        generator += f", worst corner {worst}"
    else:
        variants, netlists = list(devices.CORNERS), schematic
        vreg = ring_data.VREG * (1 + ring_data.SUPPLY_STEP)
        generator += f", VREG and both taps {1 + ring_data.SUPPLY_STEP:g} times nominal"
    paths = {ring: {v: netlists[ring] for v in variants} for ring in ring_data.RINGS}
    main_temps = matched_calibration.CALIBRATION_TEMPS if args.set == "supply" else ring_data.TEMPS
    data = matched_calibration.die_runs(paths, biases, period, variants, pair, work, args.jobs, main_temps=main_temps,
                                        vreg=vreg)
    path = folder / matched_calibration.FILES[args.set]
    ring_data.write_records(path, data, generator)
    print(f"{len(data)} runs of {len(variants)} dies written to {path}")
    if args.set == "extracted":
        halved = matched_calibration.halved_runs(paths, biases, period, "extracted", pair, work / "halved", args.jobs)
        ring_data.write_records(folder / "extracted_halved.csv", halved, f"{generator}, at half the time step")


def fit_matched_rule(args):
    folder = Path(args.matched_calibration)
    pair = tuple(matching.read_matched(Path(args.matching) / "matched.toml")["pair"])
    training = matched_calibration.read_training(folder)
    rule, table, _, line = matched_calibration.fit_rule(training, pair)
    predictions = {die.name: rule.terms(matched_calibration.die_features(die, pair))[0] for die in training}
    calibrate.write_rule(folder / "rule.toml", rule, "embers fit-matched-rule on the training draws", predictions)
    names, bend, worst, _ = table[0]
    print(f"the rule on {', '.join(names) or 'no feature'} with g {bend}, worst left-out error {worst:.2f} C, "
          f"least T1 {matched_calibration.lowest_t1(rule)} C, written to {folder / 'rule.toml'}")


def study_matched_calibration(args):
    folder = Path(args.matched_calibration)
    rule = calibrate.read_rule(folder / "rule.toml")
    print(matched_calibration.report(folder, args.calibration, args.matching, rule), end="")


def match(args):
    spice.reuse = args.reuse
    sizes = sizing.read(args.sizing)
    folder = Path(args.matching)
    records = ring_data.read_records(Path(args.calibration) / "rings.csv")
    pair = calibrate.read_rule(Path(args.calibration) / "rule.toml").pair
    draws = {name: matching.read_draws(folder, "landed", name) for name in ("all", *matching.AUX_GROUPS)}
    spreads = matching.group_spreads(draws, pair, "tt")
    work = Path(args.work) / "match"
    rows = matching.screen(sizes, args.devices, spreads, pair, work / "screen", args.jobs)
    landed = matching.landed_name(sizes)
    rows = {landed: rows[landed], **{n: r for n, r in rows.items() if n != landed}}
    matching.write_candidates(folder / "candidates.csv", rows, f"embers match, pair {pair[0]} and {pair[1]} at tt")
    names = matching.shortlist(rows, landed)
    found = matching.draw_search(rows, names, sizes, pair, work / "draws", args.jobs)
    for name, data in found.items():
        ring_data.write_records(folder / "search" / f"{name}.csv", data,
                                f"embers match, candidate {name} at tt, pair {pair[0]} and {pair[1]}")
    print(f"{len(rows)} candidates screened, {len(names)} drawn: {', '.join(names)}")


def study_matching(args):
    folder = Path(args.matching)
    calibration = Path(args.calibration)
    searched = ring_data.read_records(calibration / "searched.csv")
    records = ring_data.read_records(calibration / "rings.csv") + searched
    pair = calibrate.read_rule(calibration / "rule.toml").pair
    print(matching.report(folder, "landed", records, pair))
    print(matching.search_report(folder, pair))
    print(matching.matched_report(folder, [r for r in searched if r.variant in devices.CORNERS], pair))
    main_runs = [r for r in records if r.ring == "main"]
    matched = matching.read_matched(folder / "matched.toml")
    rings = {"landed": records, "matched": main_runs + ring_data.read_records(folder / "matched_corners.csv")}
    print(matching.side_by_side(folder, rings, {"landed": pair, "matched": tuple(matched["pair"])}), end="")


def fit_rule(args):
    folder = Path(args.calibration)
    chosen, fitted = correction.choose(correction.attempts(folder))
    rule, worst, predictions = fitted[chosen]
    calibrate.write_rule(folder / "rule.toml", rule, f"embers fit-rule, the {chosen}", predictions)
    print(f"the {chosen} rule on {', '.join(rule.names)}, worst leave-one-out {worst:.2f} K, "
          f"written to {folder / 'rule.toml'}")


def study_correction(args):
    folder = Path(args.calibration)
    print(correction.report(folder, calibrate.read_rule(folder / "rule.toml")), end="")


def study_calibration(args):
    print(calibration_study.report(args.calibration, args.devices), end="")


def calibration_data(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "calibration"
    netlists = {}
    for ring, cell in ring_data.CELLS.items():
        extracted = Path(getattr(args, f"extracted_{ring}"))
        if not extracted.is_file():
            raise ring_data.DataError(f"no extracted {cell} at {extracted}")
        schematic = auxiliary.netlist(sizes, work / "netlists", cell)
        netlists[ring] = {variant: schematic for variant in ring_data.variants(extracted=False)}
        netlists[ring]["extracted"] = extracted
    biases = sizing.aux_biases(sizes)
    data, checks, codes, stopped = ring_data.characterise(netlists, biases, work, args.jobs)
    folder = Path(args.calibration)
    generator = "embers characterise calibration"
    ring_data.write_records(folder / "rings.csv", data, generator)
    ring_data.write_records(folder / "convergence.csv", checks, f"{generator}, at half the time step")
    ring_data.write_codes(folder / "codes.toml", codes, generator)
    print(f"{len(data)} runs and {len(checks)} convergence runs written to {folder}")
    for point in stopped:
        print(f"stopped: {point.ring} {point.variant} {point.temp:g} C code {point.code}")
    return 1 if stopped else 0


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


def optimise_ring(args):
    print(main_ring.report(args.main_ring, args.benchmark))


def study_main_ring(args):
    print(main_ring.study(args.main_ring, sizing.read(args.sizing)))


def compare(args):
    print(report.compare(args.sizing, args.devices, args.rings))


def size(args):
    sizes = sizing.read(args.sizing)
    pair = calibrate.read_rule(Path(args.calibration) / "rule.toml").pair
    row = matching.read_candidates(Path(args.matching) / "candidates.csv")[matching.chosen(args.matching, pair)]
    devices_ = matching.candidate_devices(sizes, row)
    vbp, vbn = matching.candidate_biases(sizes, devices_, args.devices)
    problem, result, _ = main_ring.searched(str(Path(args.main_ring).resolve()))
    chosen = problem.ring_of(main_ring.drawn(problem, result.point))
    text = study.size(args.sizing, args.devices, {**devices_, "bias": {"vbiasp": vbp, "vbiasn": vbn}},
                      ldo_design(args).sizes, main_ring.sizes_of(chosen))
    if args.check:
        if Path(args.sizing).read_text() != text:
            print(f"embers: {args.sizing} differs from a fresh embers size", file=sys.stderr)
            return 1
        print(f"{args.sizing} matches a fresh embers size")
        return 0
    Path(args.sizing).write_text(text)
    return 0


def main(argv=None):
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

    run = commands.add_parser("characterise", parents=[common], help="ngspice sweeps of the starvers or the auxiliary ring")
    run.add_argument("what", choices=["devices", "ring", "split", "slips", "calibration", "supply", "midpoints",
                                      "unseen", "searched", "starvers", "slipped", "draws", "matched",
                                      "calibration-draws", "ring-grid", "ring-drive", "main-ring", "ldo", "ldo-reference"])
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
    run.add_argument("--label", default="landed", help="name of the ring in the draw files")
    run.add_argument("--pair", type=int, nargs=2, help="pair of codes of the draws, by default the rule's")
    run.add_argument("--nominal",
                     help="auxiliary runs at the corners that set the draws' periods, by default rings.csv")
    run.add_argument("--all-only", action="store_true", help="draw every device at once, no group at a time")
    run.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side, one thread each")
    run.add_argument("--reuse", action="store_true", help="read again the runs of an earlier call whose decks are unchanged")
    run.set_defaults(run=characterise)

    cal = commands.add_parser("calibrate", help="calibrate one die from its readings")
    cal.add_argument("readings", help="CSV of step,ring,code,count,temp_c")
    cal.add_argument("--engine", choices=sorted(calibrate.ENGINES), default="printed")
    cal.add_argument("--rule", default="design/matched_calibration/rule.toml",
                     help="correction rule of the corrected engine, with its separations")
    cal.add_argument("--main-code", choices=["counts", "period"], default="period")
    cal.set_defaults(run=run_calibration)

    cal_study = commands.add_parser("calibration-study", parents=[common],
                                    help="both engines and their sensitivities on the calibration data set")
    cal_study.add_argument("--calibration", default="design/calibration", help="folder of the calibration data set")
    cal_study.set_defaults(run=study_calibration)

    matched = commands.add_parser("match", parents=[common], help="search the auxiliary ring's sizes for matching")
    matched.add_argument("--calibration", default="design/calibration", help="folder of the calibration data set")
    matched.add_argument("--matching", default="design/matching", help="folder of the mismatch draws")
    matched.add_argument("--work", default="build/characterise", help="run folders")
    matched.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side, one thread each")
    matched.add_argument("--reuse", action="store_true",
                         help="read again the runs of an earlier call whose decks are unchanged")
    matched.set_defaults(run=match)

    matching_study = commands.add_parser("matching-study", parents=[common],
                                         help="the mismatch contributions and the matching search")
    matching_study.add_argument("--calibration", default="design/calibration",
                                help="folder of the calibration data set")
    matching_study.add_argument("--matching", default="design/matching", help="folder of the mismatch draws")
    matching_study.set_defaults(run=study_matching)

    rule = commands.add_parser("fit-rule", help="fit the corrected ratio's rule on the training dies")
    rule.add_argument("--calibration", default="design/calibration", help="folder of the calibration data set")
    rule.set_defaults(run=fit_rule)

    judged = commands.add_parser("correction-study", help="the corrected ratio on the training and unseen dies")
    judged.add_argument("--calibration", default="design/calibration", help="folder of the calibration data set")
    judged.set_defaults(run=study_correction)

    for name, helping, run_it in (("fit-matched-rule", "fit the rule with curvature on the matched ring's training draws",
                                   fit_matched_rule),
                                  ("matched-calibration-study", "the rule with curvature on the matched ring's draws",
                                   study_matched_calibration)):
        command = commands.add_parser(name, help=helping)
        command.add_argument("--calibration", default="design/calibration", help="folder of attempt 1's data set")
        command.add_argument("--matching", default="design/matching", help="folder of the matched ring's corner runs")
        command.add_argument("--matched-calibration", default="design/matched_calibration",
                             help="folder of the matched ring's calibration data")
        command.set_defaults(run=run_it)

    search = commands.add_parser("optimise", parents=[common], help="the main ring search on the ring model")
    search.add_argument("--benchmark", action="store_true", help="also run a plain grid search of the same model")
    search.set_defaults(run=optimise_ring)

    chosen = commands.add_parser("main-ring-study", parents=[common],
                                 help="the chosen main ring beside the baseline and prototypes, over corners and draws")
    chosen.set_defaults(run=study_main_ring)

    table = commands.add_parser("compare", parents=[common], help="Embers' flat points beside ngspice's")
    table.set_defaults(run=compare)

    regulator = commands.add_parser("ldo", parents=[common], help="the LDO's sizes, poles, zeros and quiescent budget")
    regulator.set_defaults(run=ldo_report)

    sizes = commands.add_parser("size", parents=[common], help="write the auxiliary ring's and the LDO's sizes")
    sizes.add_argument("--check", action="store_true", help="fail when the committed file differs from a fresh run")
    sizes.add_argument("--calibration", default="design/calibration", help="folder of the calibration data set")
    sizes.add_argument("--matching", default="design/matching", help="folder of the matching search")
    sizes.set_defaults(run=size)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (sizing.SizingError, devices.DeviceError, bias.BiasError, auxiliary.RingError,
            spice.SpiceError, study.StudyError, calibrate.CalibrationError, ring_data.DataError,
            calibration_study.StudyError, correction.RuleError, matching.MatchingError,
            matched_calibration.DrawError, ldo.LdoError, ring.RingError, main_ring.SearchError,
            optimise.OptimiseError, tdc.TdcError, energy.EnergyError) as error:
        print(f"embers: {error}", file=sys.stderr)
        return 1
