# Embers

Embers sizes small on-chip thermal monitors on SKY130 from device equations and proves them in ngspice, in
Magic layout and after extraction. Its first block is `ember_monitor`, one hard macro that holds two
circuits.

- A ring-oscillator temperature sensor after "A 0.02 nJ Self-calibrated 65nm CMOS Delay Line Temperature
  Sensor" (Xie and Ng). A CTAT main ring and a PTAT auxiliary ring, starved by near-threshold devices, are
  counted over a window and calibrated at three temperatures as in its section II.C.
- A capless LDO that takes the 3.0 to 3.6 V rail and gives the sensor 1.8 V on VREG.

Every circuit is our own, drawn on sky130A devices. The cells' netlists hold no ideal element. Only the
benches' sources are ideal.

## Status

The two ring oscillators are drawn, laid out and extracted. Embers has characterised the candidate
starvers, solved for the flat bias of equation (3) and sized the auxiliary ring's starvers and biases.
Embers' ring search has sized the main ring, 21 starved low-Vt stages at L 1.2 um, for the least energy
per conversion within the ring current, the design LSB, the bend and the supply sensitivity. The LDO is
drawn and sized and runs its benches on the schematic. Its layout, the counter and latches, the bias DAC
and the macro itself are not built yet, and every binding row of the specification is still open.
`signoff/pending` lists each open item with its reason, and CI prints it.

| cell | schematic | layout | drc | lvs | pex |
|---|---|---|---|---|---|
| `ember_ring_main` | xschem | Magic Tcl | pass | pass | pass |
| `ember_ring_aux` | xschem | Magic Tcl | pass | pass | pass |
| `ember_ldo` | xschem, typed out by `xschem/ember_ldo.py` | not yet | | | |

The rings' frequency, current and kHz/°C at each corner, extracted beside schematic, are in
`doc/ring_first_look.md`. The starver study, the flat biases and the sized auxiliary ring are in
`doc/aux_bias.md`. The LDO's circuit, Embers' model of it and its figures at each corner are in
`doc/ldo.md`. `embers ldo` prints the model's sizes, poles and zeros and quiescent budget. `embers optimise`
runs the main ring search on Embers' ring and energy models, and `doc/optimiser.md` describes it with a
benchmark against a plain grid search. `doc/main_ring.md` sets the chosen ring beside the standard-Vt
baseline and the prototype rings in ngspice, over the corners and mismatch draws, schematic and extracted.

`embers calibrate READINGS.csv` runs the self-calibration on one die's readings with one of three engines,
the printed check of section II.C, the two-code ratio, or the ratio corrected by a rule on the die's own T0
counts. The corrected engine takes the matched ring's rule in `design/matched_calibration` unless `--rule`
names another, and refuses calibration temperatures closer than that rule's separations. It judges the
separations on its own T_A1 and T_M2. With the chosen main ring, whose bend pulls T_M2 low, it refuses dies
at ss calibrated at 25/70/80 °C even when T_A1 is close to true.
`design/calibration` holds ngspice runs of both rings at five corners, on mismatch samples and
after extraction. `embers calibration-study` measures the first two engines there, and neither comes near
the 2.0 °C row. `embers correction-study` fits the rule on the corners and eight samples and judges it on
twenty samples it never saw. The worst of them reads 1.23 °C wrong, but with the rest of the error budget
the worst case still sums past 2.0 °C. Attempt 2 resizes the auxiliary ring for matching
(`embers matching-study`) and fits a rule with curvature on draws at every corner. `embers
matched-calibration-study` judges it on 64 draws that chose nothing. It reads within 0.74 °C at 3 sigma
with T1 at 70 °C, but its PTAT line stays past the budget's 0.5 °C, and the extracted ring reads 1.2 °C
high in it. Attempt 3 starts with the LDO in the loop. `embers joint-calibration-study` gives each ring draw
the VREG of its own draw of `ember_ldo`, and the readings spread to 2.7 °C at 3 sigma at fs with attempt 2's
rule and to 1.9 °C with codes found at T0 from the die's own counts. A calibration with the `found_rule.toml`
of `design/joint_calibration` takes the readings of the found codes and of the code below them.
`embers noise-study` carries the noise of the rings and of `ember_ldo` through the engine. The flicker of the
reference's pnp alone spreads the calibration by up to 3.0 °C at 3 sigma, and the study states what the
whole LDO must hold for the budget to close. `embers reference-cores-study` tries four reference cores
against it, and none meets it. `doc/calibration_study.md` gives the figures.

| row | limit | measured |
|---|---|---|
| cal_error | 2.0 °C | not yet, no `sensor_cal` bench |
| resolution | 0.5 °C | not yet, no `sensor_cal` bench |
| energy | 1.0 nJ | not yet, no `sensor_energy` bench |
| ldo_vout | 1.746 to 1.854 V | 1.7667 to 1.8149 V on the schematic over ten samples, no layout yet |
| ldo_iq | 2.0 uA | 1.517 uA at ff_hot on the schematic, no layout yet |
| area | 20000 um² | not yet, no macro layout. The rings take 365 and 739 um² |

The design review's findings and what covers each are in `doc/design_review.rst`.

## Set-up

We need the machine's `signoff` command. It judges what we build, and only a run that ends in SIGNOFF PASS
is signed off. Besides it we use xschem 3.4, Magic 8.3, netgen, ngspice and KLayout as installed, and the
sky130A kit under `$PDK_ROOT`, the folder that holds the kits. `PDK` defaults to sky130A. Each command below
installs the Python packages it needs into `build/venv`.

```
make        # netlists, layouts and a whole signoff run
make test   # the tests
```

`.ci/run` runs `make install` and `make test`, then the steps of `make` one at a time so that it can time
each, then `make ldo-benches` and `make ring-baseline`, and fails when any of them fails.

Six longer targets stay out of CI. Their results are committed as generated files, and the tests hold the
tree to them.

```
make sizes          # starver and LDO device sweeps, the LDO's reference trim, then embers size
make characterise   # the auxiliary ring's split, schematic, extracted and slip runs into design/aux_ring
make calibration    # ring runs, the correction rule and its unseen dies into design/calibration
make matching       # mismatch draws, the matching search and the matched ring into design/matching
make matched-calibration  # draws of the matched ring and the rule with curvature into design/matched_calibration
make main-ring      # the ring grid and drive sweeps, embers size, and the chosen ring's runs into design/main_ring
```

The committed runs of `design/aux_ring` and `design/calibration` belong to the landed auxiliary ring of
attempt 1, whose sizes `design/matching/landed_sizing.toml` keeps. `make characterise` and
`make calibration` run whatever `design/sizing.toml` holds, which is now the matched ring, so they would
replace those runs rather than repeat them. Their main-ring runs, and those of `design/matched_calibration`, are of the
provisional main ring of 15 stages at L 0.35 um, which the ring search has since replaced.

### Python and packages

Embers runs on Python 3.11, 3.12 and 3.13. `make install` builds `build/venv` from `python3`, or from the
interpreter that `PYTHON3` names, and stops with a message on any other version. On 2026-12-25 `.ci/run`
passed on clean clones with venvs from Python 3.11.7 and 3.13.5, and `make install test` passed with 3.12.1. Every clone installs the
same packages. `pyproject.toml` pins the ones Embers imports and the test tools, and `constraints.txt` pins
their dependencies.

A numpy release or the BLAS kernel it picks for the processor moves the last bits of a least-squares fit.
The tests therefore compare every refitted or regenerated float with its committed value at a relative
1e-9, never bit for bit. `embers size --check` compares `design/sizing.toml` as text, which holds widths
to 10 nm and biases to 1 mV.

### Expected failures

Nine tests are expected failures that we keep as listed misses, and pytest prints them.

- Two show that the trim check of the self-calibration turns the error budget's allowance for residual
  main-ring curvature and for auxiliary count truncation into errors of 5.8 and 2.1 °C at 80 °C (finding
  R12 of `doc/design_review.rst`).
- Five are unseen dies of attempt 1, tt_seed12, ss_seed11, sf_seed11, fs_seed11 and fs_seed12, whose T_A1
  error through the corrected ratio, carried to 80 °C, is larger than the 0.5 °C of the budget's PTAT line.
- One is the unseen draw fs_seed390 of attempt 2, whose T_A1 error at T1 = 70 °C, carried to 80 °C, is
  also larger than 0.5 °C.
- One is the chosen main ring after extraction, whose period bends 0.318 °C at ss against the
  calibration's 0.3 °C bound (`doc/main_ring.md`).

## Layout of the tree

| folder | holds |
|---|---|
| `design/sizing.toml` | the one source of sizes for every view, written by `embers size` |
| `design/devices/` | ngspice sweeps of the candidate starvers, written by `embers characterise devices` |
| `design/ldo/` | ngspice sweeps of the LDO's devices, the runs of its reference trim and its load steps for the settling tail, written by `embers characterise ldo`, `ldo-reference` and `settling` |
| `design/aux_ring/` | ngspice runs of the auxiliary ring, written by `embers characterise` |
| `design/calibration/` | ngspice runs of both rings for the calibration study, written by `embers characterise`, and the correction rule from `embers fit-rule` |
| `design/matching/` | mismatch draws by device group, the matching search and the matched ring's runs, written by `embers characterise` and `embers match` |
| `design/main_ring/` | ngspice drive sweeps and the grid of candidate rings behind the ring search, written by `embers characterise ring-drive` and `ring-grid`, and the chosen ring's corner, draw and supply runs, schematic and extracted, written by `embers characterise main-ring` |
| `design/matched_calibration/` | the matched ring's training, unseen, extracted, supply and slip runs, written by `embers characterise calibration-draws`, and the rule with curvature from `embers fit-matched-rule` |
| `design/joint_calibration/` | VREG of the LDO draws, the runs at codes found at T0 and at one die's own VREG, written by `embers characterise vreg-draws`, `found-codes` and `second-route`, and the rules refitted on the joint dies from `embers fit-joint-rules` |
| `design/count_noise/` | the rings' runs with a shifted gate, the devices' gate noise and `ember_ldo`'s noise by group, written by `embers characterise count-noise`, and the LDO's requirement from `embers fit-ldo-requirement` |
| `design/reference_cores/` | the reference cores' runs over temperature, corners, passive levels and draws, their noise and areas, written by `embers characterise reference-cores` |
| `embers/` | the tool: the sizing file, the device fits, equation (3), the searches that size both rings, the calibration engine, the ring, TDC, energy and LDO models, the ngspice runners and the command line |
| `embers/studies/` | the studies that chose the design, and the commands that run them |
| `xschem/` | schematics and symbols, one cell each |
| `layout/` | Magic Tcl generators, one cell each |
| `benches/` | one folder a bench, with its deck and a Makefile of corner targets |
| `signoff/` | the locked limits, our configuration and the pending list |
| `doc/` | engineering notes |
| `tests/` | pytest tests, their inputs in `tests/cases/` |

Netlists, GDS and all simulation output go to `build/`, which is never committed.

### The package

The tool's modules in `embers/` import no study. A study in `embers/studies/` imports the tool and the
helpers that the studies share in `die_tables`, and never another study. `embers/__main__.py` joins the
tool's command line to the studies' commands, so every command runs as `embers ...` or
`python -m embers ...`. `tests/test_layout.py` reads the imports of every module and holds these rules.

| module | holds |
|---|---|
| `sizing` | the sizing file, read, checked, written and turned into Tcl |
| `spice` | ngspice runs through spicelib, one thread each |
| `devices` | device sweeps and the fitted weak-inversion model |
| `bias` | equation (3) and the flat biases it solves |
| `starver_choice` | the starvers and widths from the sweeps, and the biases of the drawn starvers |
| `auxiliary` | netlists of every cell, and the auxiliary ring's runs and flatness |
| `aux_search` | the matching search that sizes the auxiliary ring, with its mismatch draws |
| `ring_data` | ring runs at the calibration points, and their records and tables |
| `ring_model` | the candidate main rings, their runs and drive sweeps, and the ring model |
| `ring_search` | the main ring search and the [main] table it writes |
| `optimise` | the stochastic gradient search and the plain grid search |
| `tdc`, `energy` | codes and windows of the count, and the energy per conversion |
| `calibrate` | the three calibration engines and the rule |
| `ldo`, `loop` | the LDO model, its sweeps and reference trim, and the loop-gain bench |
| `cli` | the tool's commands |
| `studies/die_tables` | dies and their tables, worst-case picks, supply gains, the pair search, slips, the rule's fit and tables, the LDO's model lines and the Markdown table |
| `studies/starver_flatness` | the starver study behind `embers compare`, with its ring runs at the solved and flat biases |
| `studies/engine_errors` | part one of the calibration study, `embers calibration-study` |
| `studies/correction_rule` | attempt 1, the corrected ratio and its rule, `embers correction-study` and `fit-rule` |
| `studies/aux_matching` | attempt 2's mismatch contributions and matched ring, `embers matching-study` |
| `studies/curvature_rule` | attempt 2's rule with curvature, `embers matched-calibration-study` and `fit-matched-rule` |
| `studies/vreg_draws` | the LDO draws with mismatch at the corners and passive levels, their decks, file and spreads |
| `studies/joint_dies` | attempt 3's joint dies, the codes found at T0 and `embers joint-calibration-study` |
| `studies/settling_tail` | VREG's tail after the load step and the reading error it leaves |
| `studies/count_noise` | noise through the engine, the remedies for flicker and the LDO's requirement, `embers noise-study` and `fit-ldo-requirement` |
| `studies/reference_cores` | the reference cores tried on the kit's models, `embers reference-cores-study` |
| `studies/ring_checks` | the main ring search's report and the chosen ring's checks, `embers optimise` and `main-ring-study` |
| `studies/regulator` | the LDO model's tables, `embers ldo` |
| `studies/commands` | the study commands and their characterisation runs |

## CI time

The architecture's CI budget is 50 minutes on a 2-core machine. We measure each step of `.ci/run` as it
stands.

| step | budget, minutes | measured, minutes |
|---|---|---|
| installs | 2 | 0.6 |
| netlists, layouts, LEF | 4 | 0.1, no LEF yet |
| tests, including short ngspice runs on schematic netlists | 5 | 8.4, with ngspice runs of single devices and a divider, one ring transient, a mismatch draw of the main ring at two temperatures, the LDO's operating point, held-gate AC, pass device and loop gain at tt, the LDO's load step with the main ring's current and one LDO draw at 75 °C, the main ring and the baseline at 20, 50 and 80 °C, a grid ring at ss at seven temperatures, a 10 s record of 1/f noise, and eleven study commands on the committed data |
| drc, lvs, pex | 6 | 0.2 |
| spec check, `ring_freq` at 3 corners at 20 and 80 °C and the LDO's `ldo_dc`, `ldo_iq`, `ldo_ac` and `ldo_step` | 3 for the LDO, none for `ring_freq` | 11.9 |
| `ring_baseline`, the main ring beside the baseline at tt, 20 and 80 °C | none | 5.6 |
| `make ldo-benches` | in the LDO's 3 | 1.7 |
| `sensor_energy` at three corners | 8 | not built |
| `sensor_cal` at three corners and three samples | 12 | not built |
| two faults | 10 | not built |
| whole `.ci/run` | 50 | 27.5 |

These minutes come from `.ci/run` on a clean clone with an empty HOME, limited to 2 cores with taskset, on
2026-12-25, with the venv from Python 3.11.7, after the second part of attempt 3. A second clean clone ran at
the same time on two other cores with Python 3.13.5 and took 28.0 minutes. The first part's tree took 15.2
minutes in the same way on an earlier run. The unchanged benches ran about 1.8 times slower this time, so
most of the rise is the machine. The tests are past their budget, and `embers noise-study` took about 50 s
of them, about 25 s since. The signoff steps are the
seconds that signoff's `report.json` gives for each check. Signoff does not time each bench of the spec
check.
