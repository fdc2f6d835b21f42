# The main ring

The ring search of `doc/optimiser.md` chose the main ring, and `embers size` wrote it into `[main]` of
`design/sizing.toml`. This note sets it beside the standard-Vt baseline and the prototype rings in ngspice,
at the corners and over mismatch draws, as schematic and after extraction. Every figure below comes from
`embers main-ring-study` on the committed runs of 2026-12-25 in `design/main_ring`, unless it names
another run.

## Design

| part | devices |
|---|---|
| stages | 21, the enable NAND and 20 four-transistor cells |
| cell | pfet_01v8_lvt starver gated at VSS and inverter, W 0.84 um, nfet_01v8_lvt inverter and starver gated at VREG, W 0.42 um, all at L 1.2 um |
| enable NAND | shared with the auxiliary ring and kept at its sizes, W 0.84 um, L 0.35 um |

- The four-transistor cell keeps the main and auxiliary rings on one cell, and its period is straighter
  than a plain inverter's at the same current.
- The length comes from the ring current. Longer devices draw less through the settle time, but their
  gate area adds window charge, so the search shortens them until the 20 uA bound binds, at 1.2 um.
- The enable NAND is shorter than the stages, so it switches faster and loads the last stage less. We kept
  it, because the auxiliary ring's calibration data were taken with that NAND. The search's candidates
  carry a NAND of the stage's length.
- `ember_ring_main` is laid out from the new sizes by `layout/ember_ring_main.tcl` and passes DRC, LVS and
  extraction in the whole `signoff run` of 2026-12-25. It takes 365 um².

## The rings at tt

From 1.8 V sources, tt. The chosen ring's rows come from `embers characterise main-ring` on the schematic
and on the extracted netlist, the others from the same command's reference runs and, for the bend, from
the grid. E is the energy per conversion from 3.3 V at tt with the LDO's t_s and I_q, at the design LSB of
0.1 °C and at the specification's 0.5 °C.

| ring | netlist | MHz at 20 °C | MHz at 80 °C | uA at 20 °C | uA at 80 °C | TC, %/°C | kHz/°C | supply gain, %/V | °C per mV | bend over five corners, °C | E at 0.1 °C, nJ | E at 0.5 °C, nJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen | schematic | 31.5 | 27.2 | 14.9 | 13.7 | -0.244 | -71 | 71 | 0.292 | 0.261 | 0.378 | 0.212 |
| chosen | extracted | 28.2 | 24.4 | 15.3 | 14.1 | -0.241 | -63 | 74 | 0.309 | 0.318 | 0.411 | 0.222 |
| baseline, standard-Vt inverters 0.42/0.84/0.15 um | schematic | 1113.5 | 1102.7 | 85.7 | 87.1 | -0.016 | -179 | 82 | 5.068 | 2.892 | 2.003 | 1.176 |
| provisional, starved low-Vt, L 0.35 um | schematic | 332.8 | 294.3 | 44.1 | 41.9 | -0.205 | -642 | 59 | 0.289 | 0.137 | 0.608 | 0.511 |
| low-Vt inverters, L 0.35 um | schematic | 572.1 | 510.0 | 71.9 | 67.5 | -0.192 | -1034 | 56 | 0.294 | 0.228 | 0.905 | 0.807 |

- At equal 0.5 °C resolution the chosen ring takes about a fifth of the baseline's energy. `make
  ring-baseline` runs both rings from 1.8 V sources in one deck (`benches/ring_baseline`), and on the
  schematic at tt it gave 0.214 and 1.173 nJ.
- The baseline sits near its zero-temperature-coefficient point, so a millivolt of VREG reads as several
  degrees.
- The ring of 5 V devices at 1.8 V in the table of "Embers architecture", section "Main ring", was not run
  again.

## The chosen ring at each corner

| netlist | corner | MHz at 20 °C | MHz at 80 °C | uA at 20 °C | uA at 80 °C | kHz/°C | kappa, 1/K | bend, °C |
|---|---|---|---|---|---|---|---|---|
| schematic | tt | 31.48 | 27.21 | 14.86 | 13.73 | -71.2 | -4.27e-04 | -0.224 |
| schematic | ss | 27.07 | 23.62 | 12.15 | 11.24 | -57.5 | -4.95e-04 | -0.261 |
| schematic | ff | 35.80 | 30.74 | 17.86 | 16.72 | -84.4 | -3.52e-04 | -0.183 |
| schematic | sf | 30.01 | 26.48 | 13.30 | 12.47 | -58.9 | -4.74e-04 | +0.247 |
| schematic | fs | 31.52 | 26.96 | 16.04 | 15.29 | -75.9 | -3.72e-04 | -0.199 |
| extracted | tt | 28.15 | 24.38 | 15.28 | 14.06 | -62.8 | -5.16e-04 | -0.273 |
| extracted | ss | 23.97 | 20.98 | 12.44 | 11.48 | -49.9 | -5.98e-04 | -0.318 |
| extracted | ff | 32.32 | 27.78 | 18.43 | 17.17 | -75.6 | -4.33e-04 | -0.227 |
| extracted | sf | 26.55 | 23.50 | 13.62 | 12.74 | -50.9 | -5.82e-04 | +0.304 |
| extracted | fs | 28.48 | 24.39 | 16.53 | 15.67 | -68.1 | -4.47e-04 | -0.240 |

The bend is the main code's error as period with T_A1 exact, calibrated at T0 25 °C and T1 70 °C, worst
over 20 to 80 °C. The period bows the same way at every corner, and its worst error sits at 80 °C or near
47 °C by a few mK, which is why its sign changes between rows.

## Bend over mismatch draws

Twenty draws at tt (seeds 501 to 520) and twenty at ss, the corner of the largest bend (seeds 521 to 540), on
the schematic. No run before these used the seeds, and nothing was chosen on them.

| corner | draws | mean, °C | sigma, °C | at, °C | mean and 3 sigma, °C | largest, °C |
|---|---|---|---|---|---|---|
| ss | 20 | -0.261 | 0.0004 | 80 | 0.262 | 0.262 (ss_seed529, 80 °C) |
| tt | 20 | -0.224 | 0.0008 | 80 | 0.226 | 0.226 (tt_seed517, 80 °C) |

Mismatch hardly moves the bend, with a sigma below 1 mK at both corners.

## Against the calibration's bound

The calibration study allows the main code's bend 0.3 °C at 80 °C.

- On the schematic the ring holds it at every corner and over the draws at 3 sigma, with about 0.04 °C
  to spare at ss.
- After extraction it misses at ss and sf. Extraction slows the ring by about 10 % and raises its bend by
  0.04 to 0.06 °C at every corner.
- The search cannot meet both the bound after extraction and the 20 uA current. With this ring's
  extraction shift of +0.057 °C carried as an allowance in the bend constraint, `embers main-ring-study`
  runs the search again, and no point meets every constraint.
  The bend rises with length, 0.223 °C at 1.0 um and 0.268 °C at 1.2 um in the surrogate, while the current
  at the worst corner, with the core's 1.5 fF a node, falls from 23.3 to 19.6 uA.
- `ember_core` will add latch and multiplexer inputs to every ring node, which move the bend again. The
  miss stays in `signoff/pending` with its figure until the ring is judged inside `ember_core`.

## Energy at the sign-off corners

The ring's measured current and frequency at the corner's temperature, TC from its own corner's chord,
T_w for the design LSB, and the LDO's t_s and I_q at that corner from its schematic benches. The counter
and latch charges are the estimates of `doc/optimiser.md`.

| netlist | corner | VIN, V | MHz | uA | t_s, us | T_w, us | E, nJ |
|---|---|---|---|---|---|---|---|
| schematic | tt | 3.3 | 31.07 | 14.74 | 3.35 | 3.82 | 0.405 |
| schematic | ss_cold | 3 | 27.07 | 12.15 | 7.76 | 4.75 | 0.523 |
| schematic | ff_hot | 3.6 | 30.74 | 16.72 | 7.27 | 2.82 | 0.687 |
| extracted | tt | 3.3 | 27.78 | 15.15 | 3.35 | 4.32 | 0.442 |
| extracted | ss_cold | 3 | 23.97 | 12.44 | 7.76 | 5.46 | 0.563 |
| extracted | ff_hot | 3.6 | 27.78 | 17.17 | 7.27 | 3.15 | 0.725 |

## Embers against ngspice

At tt on the schematic, without the core's load on the nodes. `tests/test_ring_search.py` repeats the
kHz/°C and energy comparisons with fresh ngspice runs.

| figure | Embers | ngspice |
|---|---|---|
| MHz at 50 °C | 27.74 | 29.17 |
| uA at 50 °C | 13.98 | 14.21 |
| kHz/°C | -68.9 | -71.2 |
| supply gain, %/V | 57.8 | 71.3 |
| °C per mV | 0.233 | 0.292 |
| E at 0.1 °C, nJ | 0.379 | 0.378 |
| worst bend over the corners, °C | 0.268 | 0.261 |

- Embers runs 5 % slow here. On the grid's 15-stage ring of the same sizes, whose NAND has the stage's
  sizes, it is within 0.3 % at 20, 50 and 80 °C, but that ring is among those its capacitances were
  fitted on.
- The model's supply gain is 19 % low. It takes each side's current at full gate drive only. Without the
  core's load the model gives 0.233 °C per mV where ngspice gives 0.292, which is still within the 0.328
  allowed, and 0.309 after extraction.
- The kHz/°C rests on a temperature coefficient of the delay capacitance fitted on the grid's tt runs, 255
  ppm/K for this flavour and cell. It stands for the part of the ring's TC that the full-drive currents
  leave, not for a capacitor that changes with temperature.
- Fitted without the grid's low-Vt starved ring at 0.42/0.7 um, the surrogate gives that ring's worst
  error within 0.025 °C of its runs at every corner, and each temperature's error within 0.030 °C. Its
  kappa at ss is half the runs' figure, -5.1e-5 against -10.5e-5 per K.
  `test_surrogate_at_a_grid_point_it_was_not_fitted_on` runs that ring afresh at ss.
