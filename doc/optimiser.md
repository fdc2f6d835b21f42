# The main ring search

`embers optimise` searches the main ring on Embers' ring and energy models and prints the optimum, the
ring as drawn and each restart's local minimum. `embers size` runs the same search and writes the drawn
ring into `[main]` of `design/sizing.toml`. This note gives the problem, the algorithm and a benchmark
against a plain grid search. `doc/main_ring.md` checks the chosen ring in ngspice.

## Problem

We minimise the energy of one conversion drawn from VIN at 3.3 V, tt, with the LDO's settle time and
quiescent current at tt from its schematic benches (`doc/ldo.md`). The energy is

    E = VIN [(I_ring + I_q)(t_s + T_w) + Q_counter + Q_latch + Q_short]

where the ring model gives I_ring and Q_short, and the counter and latch charges are estimates until
`ember_core` is drawn (about 20 fF a flip-flop a period, doubled for the ripple's later bits, and 5 fF a
latch). Every ring node carries 1.5 fF of latch and multiplexer input in the search.

| variable | range |
|---|---|
| flavour | low-Vt or standard-Vt 1.8 V devices |
| cell | the four-transistor cell with its starvers fully on, or a plain inverter |
| NMOS width W | 0.42 to 0.84 um, the PMOS twice as wide |
| length L | the flavour's shortest (0.35 um low-Vt, 0.15 um standard-Vt) to 1.4 um, one length for every device |
| stages N | odd, 9 to 21, the NAND included |
| window T_w | 0.2 to 50 us |

| constraint | limit | from |
|---|---|---|
| design LSB | 0.1 °C at the slower of 20 and 80 °C | 1 / (2 N n \|TC\|) |
| ring current | 20 uA | the model's current at tt, 20 and 80 °C, times the most any corner of the grid exceeds tt for that flavour and cell (1.21 to 1.27) |
| bend | 0.3 °C | the surrogate's worst error over the five corners with T_A1 exact and T1 70 °C, plus a mismatch allowance of 3 times 0.003 °C scaled as one over the root of the NMOS gate area |
| supply sensitivity | 0.328 °C per mV of VREG | the budget's 0.2 °C for VREG moving between calibration and use over the calibration study's 0.61 mV bound on that move |

The ring model and the surrogate cover only the grid's range of L, W and N, so the search does too. The
model runs at tt. The surrogate of the bend is fitted on ngspice runs of 43 candidate rings at five
corners (`design/main_ring/grid.csv`).

## Algorithm

`embers.optimise` follows Algorithm 1 of "Design optimization flow with stochastic gradient descent,
applied to a 45 nm thermal sensor", section IV-B. The step, the penalty and the cells are ours. Each
restart draws a random start in a cell of the normalised space that no earlier descent passed through.
Each step takes finite
differences on a random half of the variables, tries the other values of any categorical variable among
them, and moves by gamma / k along the unit gradient of the objective plus a penalty on every broken
constraint. A descent stops after three quiet steps or 60 steps. The best point of each descent that meets
every constraint is its local minimum, and the least of those is returned. The search never returns a
point that breaks a constraint, and fails when no descent finds one. The seed is fixed at 11 with 20
restarts.

## Result

The table comes from `embers optimise --benchmark` on the committed grid, on 2026-12-25.

| point | flavour | cell | W, um | L, um | N | MHz at 50 °C | worst uA | TC, %/°C | °C per mV | T_w, us | E, nJ |
|---|---|---|---|---|---|---|---|---|---|---|---|
| optimum | low-Vt | starved | 0.42 | 1.1996 | 21 | 25.8 | 19.6 | -0.246 | 0.235 | 4.03 | 0.408 |
| drawn | low-Vt | starved | 0.42 | 1.2 | 21 | 25.7 | 19.6 | -0.246 | 0.235 | 4.03 | 0.408 |

- The current bound sets the length. Below it the settle term grows with the ring current, and above it
  the window's charge grows with the gate area while |TC| barely moves.
- The stage count goes to the top of its range, because a slower ring of more stages counts fewer periods
  for the same LSB and so toggles the counter less. The gain from 15 to 21 stages is 0.010 nJ, 2.3 %, on an
  estimated counter charge, against 12 more latches in `ember_core`.
- Every standard-Vt ring of the grid bends by more than the bound at some corner, and the low-Vt plain
  inverters draw more current than the starved cell at the same length.
- Of the 0.408 nJ, the ring over t_s and T_w takes 0.325 nJ, the LDO's quiescent current 0.028 nJ and the
  short-circuit, counter and latch charges 0.055 nJ.

## Benchmark

The same model and constraints, searched by `optimise.grid_search` at 12 points on each range, every odd
stage count and every flavour and cell. The times are processor seconds of one run each, taken while
ngspice runs held the other cores, so they compare the two searches but are not a timed test.

| search | model evaluations | processor seconds | best energy, nJ | its L, um |
|---|---|---|---|---|
| SGD with restarts, seed 11 | 4082 | 13.1 | 0.408 | 1.1996 |
| grid, 12 points a range | 48384 | 133.2 | 0.488 | 1.4 |

The grid's nearest lengths below 1.4 um break the current bound, so it lands on the longest length, 20 %
above the optimum. A grid fine enough to place the optimum's length to 0.01 um would need about 270 points
on that axis alone.
