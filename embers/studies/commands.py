import re
from pathlib import Path

from embers import aux_search, auxiliary, calibrate, devices, ldo, ring_data, ring_model, ring_search, sizing, tdc
from embers.studies import (aux_matching, correction_rule, count_noise, curvature_rule, die_tables, engine_errors,
                            joint_dies, reference_cores, regulator, ring_checks, settling_tail, starver_flatness,
                            vreg_draws)

ERRORS = (die_tables.DieError, engine_errors.StudyError, correction_rule.RuleError, curvature_rule.DrawError,
          joint_dies.JointError, vreg_draws.VregError, settling_tail.SettlingError, count_noise.NoiseError,
          reference_cores.CoreError)


# STARVER AND RING RUNS
def aux_ring_data(args):
    netlist = args.netlist or "build/netlist/ember_ring_aux.spice"
    records = starver_flatness.ring_runs(args.sizing, args.devices, netlist, Path(args.work) / f"ring_{args.view}",
                                         args.jobs)
    auxiliary.write_records(Path(args.rings) / f"{args.view}.csv", records,
                            f"embers characterise ring --view {args.view} from {netlist}")
    print(starver_flatness.ring_table(records, args.view))


def split_data(args):
    records = starver_flatness.split_runs(args.sizing, args.devices, Path(args.work) / "split", args.jobs)
    auxiliary.write_records(Path(args.rings) / "split.csv", records, "embers characterise split")
    print(starver_flatness.ring_table(records, "split"))


def slip_data(args):
    records = starver_flatness.slip_runs(args.sizing, args.devices, Path(args.work) / "slips", args.jobs)
    auxiliary.write_records(Path(args.rings) / "slips.csv", records, "embers characterise slips")
    print(starver_flatness.slip_table(records, args.sizing, args.devices))


def main_ring_data(args):
    candidate = ring_search.chosen_ring(sizing.read(args.sizing))
    netlist = args.netlist or "build/netlist/ember_ring_main.spice"
    runs = ring_checks.check_runs(candidate, netlist, Path(args.work) / f"main_ring_{args.view}", args.jobs,
                                  draws=args.view == "schematic")
    if args.view == "schematic":
        runs += ring_checks.reference_runs(Path(args.work) / "main_ring_references", args.jobs)
    ring_model.write_runs(Path(args.main_ring) / f"chosen_{args.view}.csv", runs,
                          f"embers characterise main-ring --view {args.view} from {netlist}")


# CALIBRATION DATA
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
        pair = die_tables.searched_pair(correction_rule.training_dies(records)[:len(ring_data.CORNERS)])
        variants, main = list(correction_rule.TRAINING) + ring_data.unseen_variants(), False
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
    for name, starvers in die_tables.slip_candidates(sizes).items():
        if not starvers:
            continue
        netlist = die_tables.variant_netlist(sizes, work, name, **starvers)
        data = ring_data.pair_runs({"aux": {"tt": netlist}}, biases, records, ["tt"], rule.pair, work / name, args.jobs,
                                   main=False)
        ring_data.write_records(folder / f"slipped_{name}.csv", data,
                                f"embers characterise slipped, {name} at tt, pair {rule.pair[0]} and {rule.pair[1]}")
        print(f"{len(data)} runs of the {name} ring written to {folder}")


def matched_data(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "matched"
    folder = Path(args.matching)
    biases = sizing.aux_biases(sizes)
    netlist = auxiliary.netlist(sizes, work / "netlist", ring_data.CELLS["aux"])
    estimates = aux_matching.corner_estimates(netlist, biases, work / "estimate", args.jobs)
    grid = aux_matching.corner_grid(netlist, biases, estimates, work / "grid", args.jobs)
    pair = die_tables.searched_pair(aux_matching.grid_dies(grid))
    temps, halved = aux_matching.pair_temperature_runs(netlist, biases, estimates, pair, work / "pair", args.jobs)
    generator = f"embers characterise matched, pair {pair[0]} and {pair[1]}"
    repeated = {(r.variant, r.temp, r.code) for r in temps}
    grid = [r for r in grid if (r.variant, r.temp, r.code) not in repeated]
    ring_data.write_records(folder / "matched_corners.csv", grid + temps, generator)
    ring_data.write_records(folder / "matched_halved.csv", halved, f"{generator}, at half the time step")
    flats = {c: ring_data.estimated_flat(estimates, c) for c in devices.CORNERS}
    leaks = aux_matching.leakage(netlist, biases, pair[0], work / "leakage", threads=args.jobs)
    lines = [f"# Generated by {generator}, flat codes from the estimate runs and leakage at 80 C. Do not edit.",
             f"pair = [{pair[0]}, {pair[1]}]"]
    lines += [f"flat_{c} = {'nan' if flats[c] is None else flats[c]}" for c in devices.CORNERS]
    lines += [f"leakage_na_{c} = {leaks[c]:.3f}" for c in devices.CORNERS]
    (folder / "matched.toml").write_text("\n".join(lines) + "\n")
    print(f"pair {pair[0]} and {pair[1]}, {len(grid) + len(temps)} runs written to {folder}")


def main_netlist(args, schematic):
    """The main ring's netlist, the one given with --main-netlist where there is one."""
    if not getattr(args, "main_netlist", None):
        return schematic
    path = Path(args.main_netlist)
    if not path.is_file():
        raise ring_data.DataError(f"no ember_ring_main netlist at {path}")
    return path


def main_ring(netlist):
    """The main ring as a generator line names it, by its stage count and inverter length."""
    text = Path(netlist).read_text()
    lengths = sorted(set(re.findall(r"sky130_fd_pr__[np]fet_01v8_lvt L=([0-9.]+)", text)))
    return f"main ring {ring_data.stages(netlist)} stages at L {', '.join(lengths) or 'unknown'} um"


def calibration_draws(args):
    sizes = sizing.read(args.sizing)
    work = Path(args.work) / "calibration_draws" / args.set
    folder = Path(args.matched_calibration)
    biases = sizing.aux_biases(sizes)
    pair = tuple(aux_matching.read_matched(Path(args.matching) / "matched.toml")["pair"])
    nominal = curvature_rule.nominal_records(args.calibration, args.matching)
    period = aux_search.nominal_period(nominal)
    schematic = {ring: auxiliary.netlist(sizes, work / "netlists", cell) for ring, cell in ring_data.CELLS.items()}
    schematic["main"] = main_netlist(args, schematic["main"])
    generator = (f"embers characterise calibration-draws --set {args.set}, pair {pair[0]} and {pair[1]}, "
                 f"{main_ring(schematic['main'])}")
    if args.set in ("unseen", "extracted"):
        rule = calibrate.read_rule(folder / "rule.toml")
        _, _, _, line = curvature_rule.fit_rule(curvature_rule.read_training(folder), pair)
        worst = curvature_rule.worst_corner(line, curvature_rule.lowest_t1(rule))
    if args.set == "slipped":
        entry = die_tables.slip_candidates(sizes)["nmos_tenth"]["starver_n"]
        name = curvature_rule.slip_name(entry, "nmos")
        netlist = die_tables.variant_netlist(sizes, work, name, starver_n=entry)
        points = curvature_rule.die_points("tt", pair, biases)["aux"]
        estimates = ring_data.two_passes("aux", {"tt": netlist}, points, work / "estimate", args.jobs)
        found = ring_data.run_points("aux", {"tt": netlist}, points,
                                     {p: 1e-6 / mhz for p, (mhz, _, _) in estimates.items()}, work / "aux",
                                     args.jobs, steps=die_tables.MATCHED_STEPS, by_variant=True)
        path = folder / f"slipped_{name}.csv"
        ring_data.write_records(path, ring_data.measured_records(found),
                                f"{generator}, the NMOS starver at {curvature_rule.slip_label(entry)} at tt")
        print(f"{len(found)} runs of the slipped ring written to {path}")
        return
    vreg = ring_data.VREG
    if args.set == "training":
        variants, netlists = curvature_rule.training_variants(), schematic
    elif args.set == "unseen":
        variants, netlists = curvature_rule.unseen_variants(worst), schematic
        generator += f", worst corner {worst}"
    elif args.set == "extracted":
        variants = curvature_rule.extracted_variants(worst)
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
    data = curvature_rule.die_runs(paths, biases, period, variants, pair, work, args.jobs, vreg=vreg)
    path = folder / curvature_rule.FILES[args.set]
    ring_data.write_records(path, data, generator)
    print(f"{len(data)} runs of {len(variants)} dies written to {path}")
    if args.set == "extracted":
        halved = curvature_rule.halved_runs(paths, biases, period, "extracted", pair, work / "halved", args.jobs)
        ring_data.write_records(folder / "extracted_halved.csv", halved, f"{generator}, at half the time step")


# JOINT DIES
JOINT_FILES = {"draws": "vreg_draws.csv", "found": "found.csv", "grid": "found_grid.csv",
               "grid supply": "found_supply.csv", "second route": "second_route.csv", "fixed rule": "fixed_rule.toml",
               "found rule": "found_rule.toml"}


def attempt_two_worst(args):
    """The corner that sets attempt 2's PTAT line at its least T1, which took twenty unseen draws."""
    folder = Path(args.matched_calibration)
    rule = calibrate.read_rule(folder / "rule.toml")
    _, _, _, line = curvature_rule.fit_rule(curvature_rule.read_training(folder), rule.pair)
    return curvature_rule.worst_corner(line, curvature_rule.lowest_t1(rule))


def vreg_draw_data(args):
    work = Path(args.work) / "vreg_draws"
    netlist = Path(args.ldo_netlist)
    if not netlist.is_file():
        raise vreg_draws.VregError(f"no ember_ldo netlist at {netlist}")
    worst = attempt_two_worst(args)
    unseen = {c: s if c in ("tt", worst) else s[:curvature_rule.FEW_UNSEEN]
              for c, s in curvature_rule.UNSEEN_SEEDS.items()}
    found = vreg_draws.draws(curvature_rule.TRAINING_SEEDS, unseen) + vreg_draws.typical()
    rows = vreg_draws.characterise(found, netlist, work, args.jobs)
    path = Path(args.joint) / JOINT_FILES["draws"]
    vreg_draws.write(path, rows)
    print(f"{len(found)} LDO draws at {len(vreg_draws.TEMPS)} temperatures written to {path}")


def joint_inputs(args, found_runs=True, worst=None):
    """The joint dies at fixed codes by group, the LDO draws by kind, the gains and the ring records.
    Without found_runs the found-code files may be absent. worst is attempt 2's worst corner where a
    caller already has it, since finding it refits attempt 2's rule."""
    folder = Path(args.joint)
    data = curvature_rule.load(args.matched_calibration, args.calibration, args.matching)
    extra = {}
    for key in ("found", "grid", "grid supply"):
        path = folder / JOINT_FILES[key]
        extra[key] = ring_data.read_records(path) if found_runs or path.is_file() else []
    nominal = data.nominal + extra["grid"]
    gains = die_tables.supply_gain(nominal, data.supply + extra["grid supply"])
    gain = {c: die_tables.gain_function(gains, c) for c in devices.CORNERS}
    draws = vreg_draws.read(folder / JOINT_FILES["draws"])
    groups = vreg_draws.split(draws)
    worst = worst or attempt_two_worst(args)
    training = curvature_rule.dies_of(data.training + extra["found"], curvature_rule.training_variants())
    unseen = curvature_rule.dies_of(data.unseen + extra["found"], curvature_rule.unseen_variants(worst))
    rings = {"training": {d.name: d for d in training}, "unseen": {d.name: d for d in unseen}}
    joint, ldo, failed = {}, {}, {}
    for kind in ("training", "unseen"):
        joint[kind], ldo[kind], failed[kind] = joint_dies.pair_dies(rings[kind], groups[kind], gain)
    for corner, passives in vreg_draws.RESISTOR_CORNERS + vreg_draws.PAIRINGS:
        at = {n: d for n, d in rings["unseen"].items() if die_tables.corner_of(n) == corner}
        kind = (corner, passives)
        joint[kind], ldo[kind], failed[kind] = joint_dies.pair_dies(at, groups[kind], gain)
    return joint_dies.Inputs(data, {**rings["training"], **rings["unseen"]}, joint, ldo, failed, draws,
                             vreg_draws.typical_volts(draws), gain, nominal, worst)


def found_code_data(args):
    """The corner grid and each die's runs at its found codes. A second call runs only what the files
    lack, at the target the first call chose."""
    sizes = sizing.read(args.sizing)
    biases = sizing.aux_biases(sizes)
    work = Path(args.work) / "found_codes"
    folder = Path(args.joint)
    netlist = auxiliary.netlist(sizes, work / "netlists", ring_data.CELLS["aux"])
    inputs = joint_inputs(args, found_runs=False)
    dies = inputs.joint["training"] + inputs.joint["unseen"]
    paths = {key: folder / JOINT_FILES[key] for key in ("found", "grid", "grid supply")}
    earlier = {key: ring_data.read_records(path) if path.is_file() else [] for key, path in paths.items()}
    if paths["found"].is_file():
        target = joint_dies.read_found(paths["found"])[1]
    else:
        target = joint_dies.choose_target(inputs.joint["training"])
    period = joint_dies.period_estimate(inputs.nominal)
    generator = f"embers characterise found-codes, target {target:g} counts at T0"

    # CORNER GRID
    anchors = {d.name: joint_dies.anchor(d, target) for d in dies}
    nominal_keys = {(r.variant, r.temp, r.code) for r in inputs.nominal if r.ring == "aux"}
    grid = []
    for corner in devices.CORNERS:
        codes = [a for n, a in anchors.items() if die_tables.corner_of(n) == corner]
        grid += joint_dies.grid_points(corner, [min(codes) + joint_dies.FOUND_OFFSETS[0],
                                                max(codes) + joint_dies.FOUND_OFFSETS[-1]], [die_tables.T0], biases)
        grid += joint_dies.grid_points(corner, [min(codes), max(codes) + joint_dies.FOUND_OFFSETS[-1]],
                                       joint_dies.FOUND_TEMPS[1:], biases)
    missing = [p for p in grid if (p.variant, p.temp, p.code) not in nominal_keys]
    netlists = {c: netlist for c in devices.CORNERS}
    measured = ring_data.run_points("aux", netlists, missing, {p: period(p) for p in missing}, work / "grid",
                                    args.jobs, steps=die_tables.MATCHED_STEPS, by_variant=True)
    ring_data.write_records(paths["grid"], earlier["grid"] + ring_data.measured_records(measured),
                            f"{generator}, the corners on the code grid")
    supply_keys = {(r.variant, r.temp, r.code) for r in inputs.data.supply + earlier["grid supply"] if r.ring == "aux"}
    scale = 1 + ring_data.SUPPLY_STEP
    raised = [ring_data.Point(p.ring, p.variant, p.temp, p.code, round(p.vbp * scale, 6), round(p.vbn * scale, 6))
              for p in grid if (p.variant, p.temp, p.code) not in supply_keys]
    measured = ring_data.run_points("aux", netlists, raised, {p: period(p) for p in raised}, work / "grid_supply",
                                    args.jobs, vreg=ring_data.VREG * scale, steps=die_tables.MATCHED_STEPS,
                                    by_variant=True)
    ring_data.write_records(paths["grid supply"], earlier["grid supply"] + ring_data.measured_records(measured),
                            f"{generator}, the corners on the code grid with VREG and both taps {scale:g} times "
                            f"nominal")

    # FOUND CODES OF EACH DIE
    # A die's found code comes from the spline of its runs at T0 until its own runs hold the code and
    # the one below, so the runs go round until every found code is confirmed.
    records = earlier["found"]
    for round_number in range(joint_dies.FOUND_ROUNDS):
        inputs = joint_inputs(args, found_runs=False, worst=inputs.worst)
        dies = inputs.joint["training"] + inputs.joint["unseen"]
        points = []
        for die in dies:
            points += joint_dies.found_points(die, joint_dies.anchor(die, target), biases)
        if not points:
            break
        measured = ring_data.run_points("aux", {d.name: netlist for d in dies}, points,
                                        {p: period(p) for p in points}, work / f"round{round_number}", args.jobs,
                                        steps=die_tables.MATCHED_STEPS, by_variant=True)
        records += ring_data.measured_records(measured)
        ring_data.write_records(paths["found"], records, f"{generator}, each die at nominal VREG")
    else:
        raise joint_dies.JointError(f"found codes still move after {joint_dies.FOUND_ROUNDS} rounds of runs")
    print(f"target {target:g} counts, {len(missing)} grid and {len(raised)} grid supply runs, {len(records)} "
          f"found-code runs of {len(dies)} dies in {folder}")


def second_route_die(inputs):
    """The joint unseen die whose VREG at T0 lies furthest from nominal, with its LDO draw's VREG."""
    die = max(inputs.joint["unseen"], key=lambda d: (abs(d.supply["profile"][die_tables.T0]), d.name))
    return inputs.rings[die.name], inputs.draws[inputs.ldo["unseen"][die.name]][1]


def second_route_data(args):
    sizes = sizing.read(args.sizing)
    biases = sizing.aux_biases(sizes)
    work = Path(args.work) / "second_route"
    inputs = joint_inputs(args, found_runs=False)
    die, volts = second_route_die(inputs)
    period = aux_search.nominal_period(curvature_rule.nominal_records(args.calibration, args.matching))
    records = []
    netlists = {ring: auxiliary.netlist(sizes, work / "netlists", cell) for ring, cell in ring_data.CELLS.items()}
    netlists["main"] = main_netlist(args, netlists["main"])
    for temp in (die_tables.T0, die_tables.T2):
        vreg = round(volts[temp], 6)
        for ring, points in joint_dies.scaled_points(die, temp, volts, biases).items():
            netlist = netlists[ring]
            measured = ring_data.run_points(ring, {die.name: netlist}, points, {p: period(p) for p in points},
                                            work / f"{ring}_{temp}", args.jobs, vreg=vreg,
                                            steps=die_tables.MATCHED_STEPS if ring == "aux" else None,
                                            by_variant=True)
            records += ring_data.measured_records(measured)
    path = Path(args.joint) / JOINT_FILES["second route"]
    ring_data.write_records(path, records, f"embers characterise second-route, {die.name} at its LDO draw's VREG "
                                           f"with both taps scaled, {main_ring(netlists['main'])}")
    print(f"{len(records)} runs of {die.name} at its own VREG written to {path}")


def settling_data(args):
    rows = settling_tail.characterise(args.ldo_netlist, Path(args.work) / "settling", args.jobs)
    path = Path(args.ldo) / "settling.csv"
    settling_tail.write(path, rows)
    print(f"{len(rows)} load steps of ember_ldo written to {path}")


# NOISE THROUGH THE ENGINE
def noise_netlists(args):
    return {"aux": args.netlist or "build/netlist/ember_ring_aux.spice", "main": "build/netlist/ember_ring_main.spice"}


def count_noise_data(args):
    sizes = sizing.read(args.sizing)
    biases = sizing.aux_biases(sizes)
    rule = calibrate.read_rule(Path(args.matched_calibration) / "rule.toml")
    period = aux_search.nominal_period(curvature_rule.nominal_records(args.calibration, args.matching))
    main = count_noise.main_periods(Path(args.main_ring) / "chosen_schematic.csv", sizes["main"]["stages"])
    count_noise.characterise(noise_netlists(args), args.ldo_netlist, rule.pair, rule.feature_codes, biases, period,
                             main, Path(args.work) / "count_noise", args.noise, args.jobs)
    print(f"shift runs, gate noise and LDO noise written to {args.noise}")


def reference_core_data(args):
    found = reference_cores.characterise(args.ldo_netlist, Path(args.work) / "reference_cores", args.jobs,
                                         design=Path(args.cores))
    print(f"reference cores written to {args.cores}, {sum(d for d, _ in found)} decks")


RUNS = {"ring": aux_ring_data, "split": split_data, "slips": slip_data, "calibration": calibration_data,
        "supply": supply_data, "midpoints": midpoint_data, "unseen": pair_data, "searched": pair_data,
        "starvers": starver_data, "slipped": slipped_data, "matched": matched_data,
        "calibration-draws": calibration_draws, "main-ring": main_ring_data, "vreg-draws": vreg_draw_data,
        "found-codes": found_code_data, "second-route": second_route_data, "settling": settling_data,
        "count-noise": count_noise_data, "reference-cores": reference_core_data}


# STUDIES
def study_calibration(args):
    print(engine_errors.report(args.calibration, args.devices), end="")


def study_matching(args):
    folder = Path(args.matching)
    calibration = Path(args.calibration)
    searched = ring_data.read_records(calibration / "searched.csv")
    records = ring_data.read_records(calibration / "rings.csv") + searched
    pair = calibrate.read_rule(calibration / "rule.toml").pair
    print(aux_matching.report(folder, "landed", records, pair))
    print(aux_matching.search_report(folder, pair))
    print(aux_matching.matched_report(folder, [r for r in searched if r.variant in devices.CORNERS], pair))
    main_runs = [r for r in records if r.ring == "main"]
    matched = aux_matching.read_matched(folder / "matched.toml")
    rings = {"landed": records, "matched": main_runs + ring_data.read_records(folder / "matched_corners.csv")}
    print(aux_matching.side_by_side(folder, rings, {"landed": pair, "matched": tuple(matched["pair"])}), end="")


def fit_rule(args):
    folder = Path(args.calibration)
    chosen, fitted = correction_rule.choose(correction_rule.attempts(folder))
    rule, worst, predictions = fitted[chosen]
    calibrate.write_rule(folder / "rule.toml", rule, f"embers fit-rule, the {chosen}", predictions)
    print(f"the {chosen} rule on {', '.join(rule.names)}, worst leave-one-out {worst:.2f} K, "
          f"written to {folder / 'rule.toml'}")


def study_correction(args):
    folder = Path(args.calibration)
    print(correction_rule.report(folder, calibrate.read_rule(folder / "rule.toml")), end="")


def fit_matched_rule(args):
    folder = Path(args.matched_calibration)
    pair = tuple(aux_matching.read_matched(Path(args.matching) / "matched.toml")["pair"])
    training = curvature_rule.read_training(folder)
    rule, table, _, line = curvature_rule.fit_rule(training, pair)
    predictions = {die.name: rule.terms(curvature_rule.die_features(die, pair))[0] for die in training}
    calibrate.write_rule(folder / "rule.toml", rule, "embers fit-matched-rule on the training draws", predictions)
    names, bend, worst, _ = table[0]
    print(f"the rule on {', '.join(names) or 'no feature'} with g {bend}, worst left-out error {worst:.2f} C, "
          f"least T1 {curvature_rule.lowest_t1(rule)} C, written to {folder / 'rule.toml'}")


def study_matched_calibration(args):
    folder = Path(args.matched_calibration)
    rule = calibrate.read_rule(folder / "rule.toml")
    print(curvature_rule.report(folder, args.calibration, args.matching, rule), end="")


def joint_fits(args, inputs):
    """The rules refitted on the joint training dies at fixed codes and at found codes, with the found
    codes' target."""
    pair = calibrate.read_rule(Path(args.matched_calibration) / "rule.toml").pair
    fixed = die_tables.fit_rule(inputs.joint["training"], pair)
    _, target = joint_dies.read_found(Path(args.joint) / JOINT_FILES["found"])
    found = joint_dies.found_rule(joint_dies.found_dies(inputs.joint["training"], target), target)
    return fixed, target, found


def fit_joint_rules(args):
    inputs = joint_inputs(args)
    fixed, target, found = joint_fits(args, inputs)
    folder = Path(args.joint)
    calibrate.write_rule(folder / JOINT_FILES["fixed rule"], fixed[0],
                         "embers fit-joint-rules, fixed codes on the joint training dies")
    calibrate.write_rule(folder / JOINT_FILES["found rule"], found[0],
                         f"embers fit-joint-rules, codes found at {target:g} counts at T0 on the joint training dies")
    for name, (rule, *_) in (("fixed codes", fixed), ("found codes", found)):
        print(f"{name}: the rule on {', '.join(rule.names) or 'no feature'}, least T1 "
              f"{die_tables.lowest_t1(rule, joint_dies.FOUND_T1S if rule.target else die_tables.T1S)} C")
    print(f"written to {folder}")


def study_joint_calibration(args):
    inputs = joint_inputs(args)
    folder = Path(args.joint)
    fixed, target, found = joint_fits(args, inputs)
    for key, (rule, *_) in (("fixed rule", fixed), ("found rule", found)):
        if not rule.matches(calibrate.read_rule(folder / JOINT_FILES[key])):
            raise joint_dies.JointError(f"the committed {key} is not the one the joint training dies give, run "
                                        "embers fit-joint-rules")
    held = calibrate.read_rule(Path(args.matched_calibration) / "rule.toml")
    second = (*second_route_die(inputs), ring_data.read_records(folder / JOINT_FILES["second route"]))
    print(joint_dies.report(inputs, held, fixed, (target, found), second))
    tt = next(d for d in curvature_rule.nominal_dies(inputs.data.nominal) if d.name == "tt")
    t1 = die_tables.lowest_t1(held)
    gain = inputs.gain["tt"]
    figures = curvature_rule.vreg_figures(tt, held, t1, gain)
    rows = settling_tail.read(Path(args.ldo) / "settling.csv")
    summed = settling_tail.summed_error(tt, held, t1, rows, lambda temp: gain("main", temp, None))
    print("\n".join(["## The settling tail", "",
                     f"VREG's mean error over T_w after t_s from the ldo_step transient, and the reading error it "
                     f"leaves at tt through attempt 2's rule at T1 {t1} C, {figures['vreg step'] * 1e3:+.3f} C per "
                     f"1000 ppm of VREG moved after calibration and {figures['vreg slope']:+.4f} C per ppm/K of its "
                     f"slope.", "",
                     *settling_tail.table(rows, figures["vreg step"], summed)]))


def optimise_ring(args):
    print(ring_checks.report(args.main_ring, args.benchmark))


def study_main_ring(args):
    print(ring_checks.study(args.main_ring, sizing.read(args.sizing)))


def compare(args):
    print(starver_flatness.compare(args.sizing, args.devices, args.rings))


# LINE REGULATION AND AREA
# ldo_line on the schematic at 50 uA, worst at ss_cold, and the auxiliary ring's layout area in um2 from
# signoff run. No committed data file holds either.
LOADED_LINE_MV = 1.80
AUX_RING_AREA = 739


def noise_inputs(args):
    folder = Path(args.noise)
    sizes = sizing.read(args.sizing)
    rule = calibrate.read_rule(Path(args.matched_calibration) / "rule.toml")
    data = curvature_rule.load(args.matched_calibration, args.calibration, args.matching)
    shifts = count_noise.read_sensitivity(folder / count_noise.FILES["sensitivity"])
    gates = count_noise.read_devices(folder / count_noise.FILES["devices"])
    vreg = count_noise.read_vreg_noise(folder / count_noise.FILES["vreg"])
    dies = {d.name: d for d in curvature_rule.nominal_dies(data.nominal)}
    gains = {c: curvature_rule.supply_gain(data, c) for c in devices.CORNERS}
    noise = {c: count_noise.Noise.of(c, shifts, gates, vreg) for c in devices.CORNERS}
    runs = ring_model.read_runs(Path(args.main_ring) / "chosen_schematic.csv")
    t_w, main_hz = count_noise.window(runs, sizes["main"]["stages"])

    training = curvature_rule.training_dies(data)
    _, _, left_out, line = die_tables.fit_rule(training, rule.pair)
    t1 = die_tables.lowest_t1(rule)
    worst = die_tables.worst_corner(line, t1)
    unseen = curvature_rule.unseen_dies(data, worst)
    _, judged = curvature_rule.judged_lines(unseen, rule, worst)
    found = curvature_rule.budget_figures(training + unseen, left_out, judged, t1)
    allocation = dict(curvature_rule.BUDGET)
    kept = {"main code's curvature": found["main code's curvature, period"][0],
            "PTAT quantity after the rule": found["PTAT quantity after the rule"][0],
            "VIN movement and temperature drift during a step":
                allocation["bias noise, VIN movement and temperature drift during a reading"],
            "quantisation of the calibration readings": allocation["quantisation of the calibration readings"],
            "quantisation of M in a reading": allocation["quantisation of M in a reading"],
            "margin": allocation["margin"]}

    per_ppm = 1e-3 / ldo.VREG * 1e6
    sensitivity = {c: curvature_rule.vreg_figures(dies[c], rule, count_noise.T1, gains[c]) for c in devices.CORNERS}
    per_unit = {"value": max(abs(f["vreg offset"]) for f in sensitivity.values()) * per_ppm,
                "mismatch slope": max(abs(f["vreg slope"]) for f in sensitivity.values()),
                "resistor slope": max(abs(f["vreg slope"]) for f in sensitivity.values()),
                "line": max(abs(f["vreg step"]) for f in sensitivity.values()) * per_ppm}
    present = {**vreg_draws.spreads(vreg_draws.read(Path(args.joint) / JOINT_FILES["draws"])), "line": LOADED_LINE_MV}
    aux_ua = max(r["ua"] for r in shifts if r["ring"] == "aux" and r["corner"] == "tt" and r["temp_c"] == die_tables.T2)
    return count_noise.Inputs(noise, dies, rule, gains, tdc.T_CAL, t_w, main_hz, kept, per_unit, present), aux_ua


def noise_report(args, committed=None):
    try:
        ldo_text = Path(args.ldo_netlist).read_text()
    except OSError as error:
        raise count_noise.NoiseError(f"cannot read {args.ldo_netlist}: {error.strerror}") from None
    inputs, aux_ua = noise_inputs(args)
    remedies = count_noise.remedy_figures(inputs)
    drawn = remedies[("as drawn", False)]
    out = count_noise.noise_lines(inputs, drawn) + [""] + count_noise.remedy_lines(inputs, remedies)
    out += [""] + count_noise.cost_lines(ldo_text, AUX_RING_AREA, aux_ua)
    lines, found = count_noise.requirement_lines(inputs, drawn, committed)
    out += [""] + lines
    if found is not None:
        cores = reference_cores.requirement_figures(Path(args.cores) / "cores.csv")
        rest = {chop: max(count_noise.rest_noise(n, inputs.t_cal, chop) for n in inputs.noise.values())
                for chop in (False, True)}
        out += [""] + count_noise.choice_lines(found[0], count_noise.candidates(cores, rest, LOADED_LINE_MV))
    return out, found


def study_noise(args):
    committed = count_noise.read_requirement(Path(args.noise) / count_noise.FILES["requirement"])
    lines, _ = noise_report(args, committed)
    print("\n".join(lines))


def fit_ldo_requirement(args):
    lines, found = noise_report(args)
    if found is None:
        raise count_noise.NoiseError("the kept lines leave no room for the LDO, so no requirement is written")
    limits, per_unit, each = found
    path = Path(args.noise) / count_noise.FILES["requirement"]
    count_noise.write_requirement(path, limits, per_unit, each, "embers fit-ldo-requirement from the noise study")
    print(f"the LDO's requirement written to {path}")


def study_reference_cores(args):
    print(reference_cores.report(Path(args.cores) / "cores.csv"))


def ldo_report(args):
    print(regulator.report(ldo.committed_design(args.ldo, sizing.read(args.sizing))))


# COMMANDS
def data_folders(command, joint=False):
    command.add_argument("--calibration", default="design/calibration", help="folder of attempt 1's data set")
    command.add_argument("--matching", default="design/matching", help="folder of the matched ring's corner runs")
    command.add_argument("--matched-calibration", default="design/matched_calibration",
                         help="folder of the matched ring's calibration data")
    if joint:
        command.add_argument("--joint", default="design/joint_calibration",
                             help="folder of the calibration data with the LDO's own VREG")


def add(commands, common):
    cal_study = commands.add_parser("calibration-study", parents=[common],
                                    help="both engines and their sensitivities on the calibration data set")
    cal_study.add_argument("--calibration", default="design/calibration", help="folder of the calibration data set")
    cal_study.set_defaults(run=study_calibration)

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
        data_folders(command)
        command.set_defaults(run=run_it)

    for name, helping, run_it in (("fit-joint-rules",
                                   "refit the rule on the joint training dies at fixed and found codes", fit_joint_rules),
                                  ("joint-calibration-study", "the calibration with the LDO draws' own VREG",
                                   study_joint_calibration)):
        command = commands.add_parser(name, parents=[common], help=helping)
        data_folders(command, joint=True)
        command.set_defaults(run=run_it)

    search = commands.add_parser("optimise", parents=[common], help="the main ring search on the ring model")
    search.add_argument("--benchmark", action="store_true", help="also run a plain grid search of the same model")
    search.set_defaults(run=optimise_ring)

    chosen = commands.add_parser("main-ring-study", parents=[common],
                                 help="the chosen main ring beside the baseline and prototypes, over corners and draws")
    chosen.set_defaults(run=study_main_ring)

    table = commands.add_parser("compare", parents=[common], help="Embers' flat points beside ngspice's")
    table.set_defaults(run=compare)

    for name, helping, run_it in (("noise-study", "noise through the engine, the remedies and the LDO's requirement",
                                   study_noise),
                                  ("fit-ldo-requirement", "write the LDO's requirement that closes the budget",
                                   fit_ldo_requirement)):
        command = commands.add_parser(name, parents=[common], help=helping)
        data_folders(command, joint=True)
        command.add_argument("--noise", default="design/count_noise", help="folder of the noise runs")
        command.add_argument("--cores", default="design/reference_cores", help="folder of the reference cores' runs")
        command.add_argument("--ldo-netlist", default="build/netlist/ember_ldo.spice", help="ember_ldo netlist")
        command.set_defaults(run=run_it)

    cores = commands.add_parser("reference-cores-study", help="the reference cores tried on the kit's models")
    cores.add_argument("--cores", default="design/reference_cores", help="folder of the reference cores' runs")
    cores.set_defaults(run=study_reference_cores)

    regulator_report = commands.add_parser("ldo", parents=[common], help="the LDO's sizes, poles, zeros and quiescent budget")
    regulator_report.set_defaults(run=ldo_report)
