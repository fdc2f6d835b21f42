# Calibration study

The sensor of `ember_monitor` calibrates itself at T0 = 25 °C and at two unknown temperatures T1 and T2,
as in section II.C of "A 0.02 nJ Self-calibrated 65nm CMOS Delay Line Temperature Sensor". The
architecture's section "Self-calibration" argues from starver sweeps and four ring transients that neither
the paper's printed check nor a two-code ratio holds the ±2.0 °C row. This note measures both on our own
rings, at every corner, on mismatch samples and after extraction. It is the first part of the study. The
starver and bias search, the correction rule and the bounds for the later blocks come in the second part.

Every figure below is printed by `embers calibration-study` from the committed data in
`design/calibration`, unless a section names another run. The data were made on 2026-12-24 with ngspice 45
and the sky130A models under `$PDK_ROOT`, one ngspice thread a run.

## The data

`embers characterise calibration` runs transients of the two rings through spicelib. Each ngspice session
holds one ring, one variant and one temperature, in its own folder, with one transient a code.

| variant | netlist | model section |
|---|---|---|
| tt, ss, ff, sf, fs | schematic | that corner |
| seed1 to seed8 | schematic | tt_mm, with `.options seed=N` in the deck |
| extracted | extracted by `signoff run` | tt |

The auxiliary ring's biases follow a study DAC line. Each code steps V_BIASP down and V_BIASN up by
2.5 mV, and code 80 sits at the sized biases of `design/sizing.toml`. Codes 0 to 127 span 317.5 mV of
V_BIASP. A higher code runs the ring faster.

| file | runs | what it holds |
|---|---|---|
| `rings.csv` | 1110 | both rings, 20 to 80 °C in 5 °C steps, every variant |
| `convergence.csv` | 10 | each ring at each corner, 50 °C, code 63, at half the time step |
| `codes.toml` | | the design code and each corner's flat code |
| `supply.csv` | 141 | runs with VREG and both taps 0.5 % high (`embers characterise supply`) |
| `supply_low.csv` | 2 | the main ring and code 63 at tt and 25 °C with VREG 0.5 % low, the same command |
| `midpoints.csv` | 254 | auxiliary runs halfway between table codes (`embers characterise midpoints`) |

Each file is generated and says so in its first line. The study reads them without ngspice, so its tests
run in CI.

### How the grid was chosen

Two cheap passes come first. One runs each ring with a long window, the other with a step of a 400th of
the period this gives. They set every run's step and window and place each corner's flat point, the code
at which A/T is the same at 20 and 80 °C. The grid then holds

- the main ring at all 13 temperatures for every variant,
- the auxiliary ring at the coarse codes 0, 16, 32 and so on to 127, at 20, 25, 40, 50, 60 and 80 °C, for
  each corner,
- the flat code and the codes 8 above and below it at all 13 temperatures, for each corner and for the
  extracted ring,
- the design pair, codes 63 and 83, at all 13 temperatures everywhere,
- on each seed, codes 47, 55, 63 and 71 and the pair at 20, 25, 40, 50, 60, 70 and 80 °C.

The design code is the flat code at tt. The flat codes are 63 at tt, 75 at ss, 52 at ff, 79 at sf and 60
extracted. At fs the A/T ratio stays below zero at every code, so fs has no flat point on this line. Its
fine codes sit 4 apart around its least |ratio| code, 48 in the estimates, because ln f bends there (see
below). The flat point's spread over the corners is 27 codes, or 68 mV. Mismatch moves it by at most one
code. At fs and 80 °C the auxiliary ring does not start at code 0, and the data hold no run there.

### Time step and convergence

Every transient takes a fixed step, a fraction of its estimated period. The main ring takes 6000 steps a
period, the auxiliary ring 8000, and 12000 at sf. The decks set reltol 1e-6, vntol 1e-9 and abstol
1e-15. At the kit's default reltol the frequency did not settle as the step shrank. In a probe run that we
did not commit, the main ring at tt moved by 1.9e-4 between steps of 2.5 and 1.25 ps. With the tight
tolerances the change fell about fourfold at each halving, and successive periods matched to about 3e-8,
so the frequency is taken over the second period after EN rises.

Halving the step moves each of the ten checked frequencies by 1.4e-6 to 2.4e-6, within 3e-6. The auxiliary
ring at sf moved by 3.8e-6 at 8000 steps a period, which is why it takes 12000.

### Interpolation between codes

The study reads A between run codes from a cubic spline of ln f in code at each temperature. The midpoint
runs sit halfway between the codes each corner holds at all 13 temperatures, and the spline never sees
them. We give the spline's error in DAC codes, its ln f error divided by the slope of ln f in code. For fs
the centre is the code run at 20 and 80 °C whose A/T changes least, code 40.

| corner | centre code | worst within 8 codes of it | worst of all midpoints | worst from the coarse codes alone |
|---|---|---|---|---|
| tt | 63 | 0.006 | 0.021 (code 77) | 0.052 |
| ss | 75 | 0.002 | 0.002 | 0.007 |
| ff | 52 | 0.001 | 0.011 (code 73) | 0.045 |
| sf | 79 | 0.001 | 0.002 | 0.005 |
| fs | 40 | 0.011 | 0.120 (code 73, 30 °C) | 0.762 (code 40, 20 °C) |

Near every corner's flat point the table holds A within 0.011 of a code, nine times inside the tenth we
aimed at. The one midpoint past a tenth is fs at code 73, halfway across the 20 codes between the
design pair, where fs has no fine codes. No engine reads the table there, because the ratio runs at the pair
itself.

The first grid gave fs codes 8 apart, like the other corners. Its midpoint at code 44 missed by 0.14 of a
code, because ln f of the fs ring bends between codes 32 and 48. Its slope falls from 0.028 to 0.024 a code
and rises again to 0.026. A probe run of fs at 20 °C over codes 24 to 48 in steps of 4, which we did not
commit, showed the bend to be steady from period to period, so we added codes 44 and 52 to fs at every
temperature.

### Run time

The ngspice logs of the committed runs add up to 5.2 CPU-hours. The data set took 3.9 (0.44 for the
estimates, 3.4 for the grid and 0.06 for the half-step runs), the supply runs 0.46 and the midpoints 0.82.
Runs that were made again, the sf auxiliary ring at 8000 steps a period, the first fs grid and the first
midpoints, add to this and are not counted. We aimed at about two CPU-hours and missed by more than
twice. Most of the excess comes from the tight tolerances, which cost about three times the default's run
time, and the midpoints were not in the first plan.

## The engines

`embers.calibrate` holds the two engines behind one interface. Each takes the readings (M at the three
calibration temperatures, A at each code, interleaved pairs for the ratio), applies the main code's
transform and returns a calibration or a clear error. `embers calibrate READINGS.csv` prints it.

| engine | T_A1 from | code |
|---|---|---|
| printed | equation (5) at the code where A2 / T_M2 comes closest to A0 / T0 | searched over every code the die's runs cover |
| ratio | T0 ln R0 / ln R1, R the ratio of A at two codes | the design pair, 63 and 83 (50 mV) |

The main code is either the count or its reciprocal, which is proportional to the period. Equations (6)
and (7) take it as given.

The study calibrates each die with T0 = 25 °C and T1/T2 at 60/80 or 40/80 °C, and reads it at every
temperature of the data from its own main ring. The engine's guard refuses a calibration whose T_A1 lies
less than 20 K above T0 or whose T_M2 lies less than 10 K above T_A1. The study reports such a figure and
marks it refused, because the error is what we want to know. With T1 = 40 °C, 15 K above T0, the guard
refuses every calibration that reads T_A1 low or near right. Its minimums are estimates that the second
part of the study replaces.

## Errors on ring data

The worst error of the reading over 20 to 80 °C, in °C, with T1/T2 60/80 °C and T_A1 - T1 in K beside it.
"fails" is a calibration the engine could not make because its search ran off the codes the die's runs
cover. "refused" marks a figure the engine's guard would reject.

| die | printed, counts | printed, period | ratio, counts | ratio, period | ratio's T_A1 - T1 |
|---|---|---|---|---|---|
| tt | fails | -37.9, refused | +6.4 | +8.9 | +5.6 |
| ss | -41.8, refused | +72.2 | +14.2 | +16.9 | +10.5 |
| ff | fails | -37.9, refused | +1.5 | +2.2 | +1.4 |
| sf | +17.2 | +84.5 | +11.6 | +13.9 | +8.6 |
| fs | -36.1, refused | -28.6, refused | -26.5, refused | -25.3, refused | -16.1 |
| seed1 to seed8 | fails | fails | +6.1 to +7.0 | +8.6 to +9.5 | +5.3 to +5.9 |
| extracted | -14.2 | fails | +3.5 | +5.5 | +3.4 |

| engine | main code | T1/T2 | dies it fails | worst error |
|---|---|---|---|---|
| printed | counts | 60/80 | 10 of 14 | -41.8 °C at 80 °C on ss |
| printed | period | 60/80 | 9 of 14 | +84.5 °C at 80 °C on sf |
| ratio | counts | 60/80 | none | -26.5 °C at 80 °C on fs |
| ratio | period | 60/80 | none | -25.3 °C at 80 °C on fs |
| printed | counts | 40/80 | 8 of 14 | -51.7 °C at 80 °C on tt |
| printed | period | 40/80 | 8 of 14 | +81.5 °C at 80 °C on sf |
| ratio | counts | 40/80 | none | -29.3 °C at 80 °C on fs |
| ratio | period | 40/80 | none | -27.1 °C at 80 °C on fs |

- The two-code ratio calibrates every die. The reading's error grows as (T - T0) / (T1 - T0) times the
  T_A1 error, so the worst case falls at 80 °C. Without fs the worst case is +16.9 °C at ss.
- The period is the more linear main code. At tt the count bends by about 2.5 °C at 80 °C, which happens
  to offset part of the positive T_A1 errors, so the ratio reads better with counts on every die but fs.
- The printed check fails on tt, ff and the extracted ring with one main code or the other. With the
  period as main code it picks a code 35 to 53 codes from the flat point at tt, ss, ff and sf, and reads
  35 to 85 °C wrong.
- The seeds' runs cover codes 47 to 83 only, so the printed check runs off their range. At tt, whose flat
  code the seeds share within a code, it lands at code 102 or runs off at 127, outside that range too.
- Extraction lowers the ratio's T_A1 error at tt from 5.6 to 3.4 K.

The least worst case of a setting that calibrates every die is -25.3 °C at 80 °C on fs, from the two-code
ratio with the main code as period and T1/T2 60/80 °C. This is the figure the `cal_error` row carries.

## Sensitivities

Sensitivities of the reading at 20, 50 and 80 °C to each input, at tt, with the main code as period and
T1/T2 60/80 °C. A reading x enters as ln x, so a figure in K is the change of the reading for a relative
change of one in x. The bias of a step moves both taps along the DAC line for that step alone, and is
given per mV of V_BIASP. VREG's slope and curvature act about T0 through each run's supply gain, d ln f /
d ln VREG, measured with VREG and both taps 0.5 % high.

| input | unit | printed at 20 | at 50 | at 80 | ratio at 20 | at 50 | at 80 |
|---|---|---|---|---|---|---|---|
| ln M0 | K | +165.0 | +41.4 | -83.1 | +614.8 | +154.3 | -309.8 |
| ln M1 | K | -22.1 | +110.8 | +244.8 | -82.3 | +412.9 | +912.0 |
| ln A0, code 102 or 63 | K | +43.9 | -220.5 | -486.9 | +128.5 | -644.8 | -1424.1 |
| ln A0, code 83 | K | | | | -128.5 | +644.8 | +1424.1 |
| ln A1, code 102 or 63 | K | -43.9 | +220.5 | +486.9 | -146.0 | +732.5 | +1617.8 |
| ln A1, code 83 | K | | | | +146.0 | -732.5 | -1617.8 |
| bias of step 0 | K/mV | +0.223 | -1.117 | -2.466 | +0.257 | -1.287 | -2.844 |
| bias of step 1 | K/mV | -0.198 | +0.996 | +2.199 | -0.261 | +1.310 | +2.894 |
| VREG slope | K per ppm/K | -0.0047 | +0.0236 | +0.0516 | -0.0038 | +0.0185 | +0.0393 |
| VREG curvature | K per ppm/K² | -0.197 | +0.865 | +1.618 | -0.249 | +0.797 | +0.679 |

- M2, A2 and the bias of step 2 do not move either reading. For the ratio they only feed the engine's
  check of T2. For the printed check they move the code it picks, in jumps, so we hold its code at 102,
  where it lands at tt, while each input moves.
- The ratio's A terms carry the 1 / ln R gain. ln R1 is 0.33 for the 50 mV pair, and a relative error of
  1e-6 in A1 at code 83 moves the reading at 80 °C by 1.6 mK.
- One count of a 1 ms window in every calibration reading moves the ratio's reading at 80 °C by 0.32 °C
  together, and the printed check's by 34 mK. The count line stays within 0.15 °C for T_cal of 2.2 ms or
  more with the ratio and 0.23 ms with the printed check.
- A bias that differs between the T0 and T1 readings by 1 mV moves the ratio's reading at 80 °C by
  2.9 °C, because ln R changes with the bias at which the pair sits.
- A VREG slope of 1 ppm/K moves the ratio's reading at 80 °C by 0.039 °C, so 0.2 °C allows about 5 ppm/K.

The supply gain at tt and 25 °C, taken again with VREG 0.5 % low, is 1.083 against 1.074 for the main
ring and 4.96 against 4.92 for code 63 (`supply_low.csv`).

## What the ring data say about the review's findings

The design review's findings R15 and R18 to R22 rest on sweeps of the PMOS starver and four ring
transients at tt. The ring data confirm every one, and most are larger on our rings.

- R15 holds. At the flat code, one code moves the printed check's residual by 2.1e-5 to 9.2e-5 and its
  reading at 80 °C by 0.92 to 1.35 °C. The sweeps gave 7.3e-6 and 0.53 °C at tt with T1/T2 40/80 °C, and
  the ring gives 4.5e-5 and 1.29 °C there. The check walks 35 to 53 codes (88 to 133 mV) off the flat
  point instead of the sweeps' 31 mV, and reads 35 to 85 °C wrong instead of 1.2 to 16.5 °C.
- R18 holds. At each corner's own flat pair the ratio's T_A1 is +5.6 K off at tt, +9.0 at ss, -3.0 at ff
  and +6.1 at sf, against -4.1 to +0.1 K in the sweeps. The sign at tt and ss is reversed.
- R19 holds. The pairs that keep the ratio within 0.5 °C at 80 °C lie at codes 41 to 43 and 96 to 98 at
  tt, 106 to 107 at ss, and 58 to 59 and 86 to 88 at ff. sf and fs have none, and no code is shared.
- R20 holds and is larger. At the design pair the ring's T_A1 differs from the PMOS starver's sweep by
  +6.2 K at tt, +4.6 at ss, +6.5 at ff, -3.3 at sf and -8.7 at fs. The review found -0.71 K at tt from the
  unstarved share alone. On our ring the NMOS starver moves with the code as well, so the sweep of one
  device cannot stand in for the ring.
- R21 holds and is larger. d ln ln R / d ln VREG at 25 °C is -2.18 at tt, -2.48 at ss, -1.83 at ff, -2.04
  at sf and -0.72 at fs, two to six times the sweeps' figures. The supply runs move both taps with VREG,
  as the DAC will, where the sweeps moved one device. At tt the VREG slope allowed for 0.2 °C is about 5 ppm/K, against the sweeps' 14 ppm/K at sf.
- R22 holds. The 50 mV pair gives ln R1 = 0.33 against 0.0101 for one code, 33 times less sensitive, and
  the count line still asks for T_cal of 2.2 ms.

## Misses of the first part

- The runs took 5.2 CPU-hours against the two we aimed at.
- Neither engine comes near the ±2.0 °C row. The second part of the study searches the starver, the bias
  and a correction rule.
- The printed check is not judged on the seeds, whose runs cover codes 47 to 83 only. Coarse codes at the
  calibration temperatures on all eight seeds would cost about 1.2 CPU-hours more.
- The fs midpoint at code 73 misses the tenth of a code by 0.02. No engine reads the table there.
- The supply gains come from one step of 0.5 %, checked against a second step at one point only.
- The sensitivities are given at tt only.

## Second part: the first attempt at a method

This part searches the bias of the sized auxiliary ring along the DAC line, fits a correction rule to
the two-code ratio and judges it on dies it never saw. It is the first of the three recorded attempts
that the specification asks for before `cal_error` could be declared out of reach. The search over
starver flavour and length has not been run, and the split is searched only as which starvers follow
the DAC line, so the ring stays as `design/sizing.toml` sizes it.

Every figure below is printed by `embers correction-study` from the committed data in
`design/calibration` and the rule that `embers fit-rule` wrote there, unless a section names another run.

### Bias search on the sized ring

The plain ratio's T_A1 - T1 at T1 = 60 °C, for pairs 50 mV apart along the DAC line, at the five corners.

| pair | tt | ss | ff | sf | fs | worst, K |
|---|---|---|---|---|---|---|
| 16 and 36 | -27.1 | -15.5 | -27.3 | +12.6 | -51.3 | 51.3 |
| 40 and 60 | -0.6 | +8.9 | -9.8 | +10.6 | -23.9 | 23.9 |
| 64 and 84 | +5.6 | +10.6 | +1.6 | +8.5 | -15.0 | 15.0 |
| 88 and 108 | +2.2 | +5.0 | -0.2 | +4.7 | -3.7 | 5.0 |
| 96 and 116 | +0.3 | +2.7 | -1.8 | +3.7 | -3.4 | 3.7 |
| 104 and 124 | -1.7 | +0.6 | -3.5 | +2.7 | -3.0 | 3.5 |

The report lists every pair in steps of 8 codes. The spread over the corners shrinks steadily as the
pair moves above the flat point towards stronger inversion, and the highest pair the line holds, codes
104 and 124, has the least. No pair that starts at or below the flat code comes within 15 K. The search
picks the pair from the corners alone.

The constant-current pair fails on this ring. Re-finding at each temperature the codes at which the ring
runs at f and at 2 f or 4 f, for f of 5, 7 and 10 MHz, reads T_A1 7 to 64 K low at every corner. That
method needs the frequency to be exponential in the code with a slope of q / (n k T), as in deep weak
inversion, and the flat point of this ring lies in moderate inversion.

`embers characterise starvers` runs the sized ring again at every corner, at 25, 60 and 80 °C and
every eighth code, with one starver on the DAC line and the other held fully on (its gate at VREG or at
ground). Each line is judged at its own searched pair, by the plain ratio and by the worst leave-one-out
error over the five corners of a one-feature rule.

| starvers on the line | searched pair | plain ratio, worst K | best feature | its leave-one-out, worst K |
|---|---|---|---|---|
| both | 104 and 124 | 3.45 | main | 0.44 |
| PMOS only | 104 and 124 | 10.7 | between | 1.03 |
| NMOS only | 104 and 124 | 9.50 | main | 8.21 |

Both starvers on the line, as drawn, do best by both measures. With only the NMOS starver on the line the
ring stops at fs at the lowest codes (at 25 °C code 0, at 60 and 80 °C codes 0 and 8), and
`starver_nmos.csv` holds no run there.

### The correction rule

At a fixed pair, T ln R drifts with temperature by an amount that depends on process. We model it as
T ln R = c (1 + e (T - T0)). The ratio then reads T_A1 = T1 / (1 + e (T1 - T0)), which inverts in closed
form once e is known. The rule predicts e from readings taken at T0 only, as a linear function of one
to three of four features.

| feature | ratio of counts at T0 |
|---|---|
| pair | upper code over lower code |
| below | lower code over the code 16 below it |
| between | upper code over the code 8 above the lower one |
| main | main ring over the lower code |

Every feature is a ratio of counts, so T_cal does not enter it. VREG does, because the two rings follow
it with different gains, and the bounds below give what a VREG error costs. The engine
`corrected` of `embers.calibrate` holds the rule, refuses a die whose features lie more than a tenth of
the fitted span outside it, and takes the ratio's interleaved pairs plus one count at each feature code
at T0.

| set | dies | used for |
|---|---|---|
| training | tt, ss, ff, sf, fs and seeds 1 to 8 of tt_mm | fitting and choosing the rule and the pair |
| unseen | seeds 9 to 12 of tt_mm, ss_mm, ff_mm, sf_mm and fs_mm | judging only |

`embers fit-rule` fits every subset of the features by least squares on the training dies, keeps the one
whose worst leave-one-out error on them is least, does so at both pairs and writes the better rule. At
the searched pair the rule on the main feature alone has the least, 0.52 K. At the design pair the best
subset leaves 9.0 K. The unseen dies played no part in either choice.

### The whole calibration

The corrected ratio with T0 = 25 °C, T1 = 60 °C and T2 = 80 °C, the main code as period, read at every
temperature from 20 to 80 °C. Worst error in °C over the four unseen seeds of each corner.

| pair | training | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| design, 63 and 83 | +4.29 (ss) | -1.00 | +4.72 | -2.00 | +2.37 | +2.64 |
| searched, 104 and 124 | -0.83 (fs) | +0.65 | +0.62 | -0.48 | +0.56 | -1.23 |

- With the searched pair and its rule, the worst unseen die is fs_seed11 at -1.23 °C at 80 °C, with
  T_A1 0.74 K low. Part one's best setting read 25.3 °C wrong at fs. The calibration alone now keeps
  within the 2.0 °C row, before the other lines of the budget.
- Five of the twenty unseen dies leave more than the PTAT line's 0.5 °C at 80 °C: tt_seed12, ss_seed11,
  sf_seed11, fs_seed11 and fs_seed12.
- The main code alone, with T_A1 exact, reads at most 0.27 °C wrong as period (ss_seed11) and 2.3 °C
  as counts (fs_seed10) over the training and unseen dies. The period needs no rule of its own at this
  bound, and we gave it none.

The rule's error grows fast with the error of the calibration counts. Each count was multiplied by
1 + s g, with g a normal draw (seed 1) and 100 draws a die.

| relative error s of each count | worst error over the unseen dies, °C | draws refused |
|---|---|---|
| 1e-4 | 1.98 | 0 |
| 1e-3 | 12.5 | 0 |
| 1e-2 | 189 | 179 of 2000 |

The refused draws put a feature outside the rule's range.

### The budget with the figures of this attempt

At 80 °C with T0 = 25 °C. A line shows the figure this attempt computes where it has one, and otherwise
the bound the later block must meet to hold its allocation.

| source | allocation, °C | this attempt, °C |
|---|---|---|
| main code's curvature, period | 0.3 | 0.27 |
| PTAT quantity after the rule | 0.5 | 1.17 (fs_seed11) |
| VREG's drift and curvature | 0.2 | bound, below |
| bias noise, VIN movement and temperature drift during a reading | 0.2 | bound, below |
| quantisation of the calibration readings | 0.15 | bound, below |
| quantisation of M in a reading | 0.1 | not computed here |
| VREG moving between calibration and use | 0.2 | bound, below |
| ring jitter and LDO noise in a normal reading | 0.25 | not computed here |
| margin | 0.1 | |
| sum | 2.0 | 2.64 |

The lines sum to 2.64 °C, 0.64 °C past the row. The PTAT line alone is 0.67 °C over its allocation.

### Bounds for the later blocks

The sensitivities of the corrected ratio, read at 80 °C, with the searched pair. The count, noise and
bias terms are taken at each of the five corners and the bound is the worst of them. The bias terms take
the slope of ln f in code from the corner's nominal runs. The VREG terms are taken at tt only, the one
corner whose supply runs reach the pair's codes, with each run's supply gain from part one.

| bound | figure | comes from | block |
|---|---|---|---|
| T_cal | 2.3 ms or more | one count in every calibration reading moves the reading by 348 mK at 1 ms (ss) | `ember_core` counter |
| K | 20 bits | the main ring runs at up to 384 MHz (ff_seed11, 20 °C), 0.89e6 counts in 2.3 ms | `ember_core` counter |
| DAC pair | codes 104 and 124, V_BIASP 0.762 and 0.712 V, V_BIASN 0.836 and 0.886 V | the pair search | `ember_core` DAC |
| DAC step and feature codes | 2.5 mV, codes 88 and 112 counted once at T0 | the engine's readings | `ember_core` DAC |
| bias between the T0 and T1 readings | within 0.086 mV | 2.33 °C per mV at step 1 (fs) | `ember_core` DAC and `ember_ldo` |
| noise on each calibration count | 1.2e-5 rms, relative | 5660 °C per unit of relative error on every count (ff) | `ember_ldo` and the main ring search |
| VREG off nominal at every reading | none needed at tt | 1.4 mK per 1000 ppm | `ember_ldo` |
| VREG moved between calibration and use | 366 ppm, 0.66 mV | 0.55 °C per 1000 ppm, through the main count | `ember_ldo` |
| VREG slope over 20 to 80 °C | 6.6 ppm/K | 0.030 °C per ppm/K | `ember_ldo` |
| VREG curvature over 20 to 80 °C | 0.44 ppm/K² | 0.449 °C per ppm/K² | `ember_ldo` |
| main code's curvature | 0.3 °C at 80 °C as period | its budget line | main ring search |

The auxiliary ring at the searched pair runs at up to 44.8 MHz and draws up to 15.2 uA (ff and its seeds at 80 °C,
`searched.csv`), more than at the design pair.

### Starver slips

`embers characterise slipped` runs the three slips of the planted starver fault at tt at the searched
pair, with the drawn main ring. The rule's range check refuses all three, because their main feature
falls far outside the training span. Without the check the calibration would read as follows.

| slip | T_A1 - T1, K | worst error, °C |
|---|---|---|
| PMOS starver at its shortest length | T_A1 falls below T0 | no calibration |
| NMOS starver at 0.42 um in one finger | -16.7 | -26.2 at 80 |
| NMOS starver ten times as wide | +11.9 | +18.9 at 80 |

A die with such a slip is refused at calibration, and would read far past 2.0 °C if it were not. The
planted fault for `embers:fault:aux_starver_missized` is the NMOS starver drawn at 0.42 um in one finger,
about 0.29 of its 1.44 um in two.

### What the kit's statistics cannot show

- The kit varies global process only through its five corners. Its mismatch sections add local
  variation to a corner. The unseen dies therefore test the rule against mismatch at each corner, not
  against a process point between or beyond the corners. The leave-one-out errors on the training dies,
  0.52 K at worst, are the only evidence on process the rule did not see, and each corner left out there
  is one of five points.
- The kit's statistics vary neither mobility nor the temperature coefficients of the devices, so a die
  whose drift comes from those is outside what the rule was fitted on.
- A rule that passes here is a simulation result.

### Misses of the second part

- The search over starver flavour, length and split, and the ring's unstarved share and leakage at
  80 °C, were not run. `embers size` and the layout are unchanged.
- The PTAT line misses its 0.5 °C on five unseen dies, and the budget sums to 2.64 °C.
- The VREG bounds come from tt alone. VIN movement, temperature drift within a reading and the minimum
  separations of the calibration temperatures were not derived, and the engine keeps its estimated
  minimums of 20 K and 10 K.
- The unseen, searched, starver and slip runs add 6.0 CPU-hours to part one's 5.2.

## Third part: matching the auxiliary ring

This part is the first half of attempt 2. It finds which devices set the spread of the auxiliary counts
under mismatch, searches the auxiliary ring's sizes for a ring that spreads less, and takes the chosen
ring through layout and sign-off. The rule with curvature, its judging on unseen draws and the bounds for
the later blocks follow in the second half.

Every figure below is printed by `embers matching-study` from the committed data in `design/matching`,
unless a section names another run. The data were made on 2026-12-24 with ngspice 45 and the sky130A
models under `$PDK_ROOT`, one ngspice thread a run.

### The draws

The mismatch draws of this part use seeds 101 to 124 of the kit's `tt_mm` and `fs_mm` sections. They
are choosing draws. The sizes were picked on them, so the second half judges on other seeds.

| file | runs | what it holds |
|---|---|---|
| `landed_all.csv` | 384 | 24 draws at tt and 24 at fs of the landed ring, every device drawn |
| `landed_starver_p.csv`, `landed_starver_n.csv`, `landed_inverters.csv` | 168 each | seeds 101 to 112 at tt and fs, one device group drawn |
| `candidates.csv` | | the 96 candidates of the search with their figures at tt |
| `search/` | | the nominal runs and 8 draws at tt of each candidate that passes the search's bounds |
| `matched_corners.csv`, `matched_halved.csv`, `matched.toml` | | the matched ring at the five corners |
| `matched_all.csv` | 384 | 24 draws at tt and 24 at fs of the matched ring |

Each draw counts the auxiliary ring at T0 = 25 °C at the lower pair code, at the two feature codes of
attempt 1, at a far code 40 below the lower pair code, and at the upper pair code. It also counts the pair
at 60 °C and the main ring at 25 °C. The quantities are those of attempt 1 with one new ratio of
auxiliary counts.

| quantity | what it is |
|---|---|
| pair, below, between, main | the four features of attempt 1 |
| far | ln of the lower pair code's count over the far code's count |
| drift | the drift of T ln R per kelvin from 25 to 60 °C, printed as the error of T_A1 it makes at 60 °C |

### Method

The kit draws each device's threshold offset as a normal number divided by the square root of
l w mult, and mult enters nothing else in the model. We hold a device group at its nominal threshold by
giving its instances a mult of 1e12 in a copy of the netlist, so its offsets fall a millionfold, while
every instance still makes its draw. A group drawn alone therefore sees the same numbers as in the run
with every device drawn. With every group held, a `tt_mm` run reproduces the nominal tt frequency of
`searched.csv` to within 1e-6, which a test checks with ngspice. The groups are the PMOS starvers, the
NMOS starvers, the auxiliary inverters with the enable NAND, and the main ring, whose runs are separate
sessions.

A group's spread is the standard deviation over the twelve draws with only that group drawn, and its
share is its variance over the sum of the groups' variances. The column "groups together" is the root
sum of squares, to be read against the spread with every device drawn. It falls short by up to a third
on the small ratios at tt, which tells us that the groups do not add exactly there, or that twelve
draws are too few for those ratios.

### Contributions on the landed ring

At tt, pair 104 and 124.

| quantity | PMOS starvers | NMOS starvers | inverters | main ring | groups together | all drawn, 24 draws | largest share |
|---|---|---|---|---|---|---|---|
| A0 at code 104 | 0.500 % | 0.120 % | 0.491 % | | 0.710 % | 0.725 % | PMOS starvers, 0.49 |
| M0 | | | | 0.253 % | 0.253 % | 0.253 % | main ring, 1.00 |
| pair | 0.031 % | 0.056 % | 0.057 % | | 0.086 % | 0.120 % | inverters, 0.45 |
| below | 0.030 % | 0.070 % | 0.090 % | | 0.117 % | 0.153 % | inverters, 0.58 |
| between | 0.014 % | 0.028 % | 0.029 % | | 0.043 % | 0.061 % | inverters, 0.46 |
| far | 0.017 % | 0.194 % | 0.387 % | | 0.433 % | 0.502 % | inverters, 0.80 |
| main | 0.500 % | 0.120 % | 0.491 % | 0.253 % | 0.754 % | 0.782 % | PMOS starvers, 0.44 |
| drift | 0.026 K | 0.054 K | 0.022 K | | 0.064 K | 0.092 K | NMOS starvers, 0.71 |

At fs.

| quantity | PMOS starvers | NMOS starvers | inverters | main ring | groups together | all drawn, 24 draws | largest share |
|---|---|---|---|---|---|---|---|
| A0 at code 104 | 0.319 % | 0.193 % | 0.522 % | | 0.641 % | 0.610 % | inverters, 0.66 |
| M0 | | | | 0.254 % | 0.254 % | 0.254 % | main ring, 1.00 |
| pair | 0.011 % | 0.062 % | 0.113 % | | 0.129 % | 0.153 % | inverters, 0.76 |
| below | 0.006 % | 0.065 % | 0.159 % | | 0.171 % | 0.187 % | inverters, 0.86 |
| between | 0.007 % | 0.035 % | 0.060 % | | 0.069 % | 0.084 % | inverters, 0.74 |
| far | 0.025 % | 0.123 % | 0.357 % | | 0.379 % | 0.386 % | inverters, 0.89 |
| main | 0.319 % | 0.193 % | 0.522 % | 0.254 % | 0.690 % | 0.662 % | inverters, 0.57 |
| drift | 0.048 K | 0.055 K | 0.126 K | | 0.146 K | 0.167 K | inverters, 0.75 |

The report also gives A0 at codes 64, 88, 112 and 124, which follow code 104.

- The small inverters, 0.42 by 0.35 um and 0.84 by 0.35 um, set as much of A0's spread as the PMOS
  starvers at tt and two thirds of it at fs. They also set most of the spread of every ratio of
  auxiliary counts. R27 named the inverters only as a risk of wider starvers, and on the landed ring they
  are already a main source.
- The PMOS starvers set half of A0 at tt but little of any ratio, because a threshold offset of a
  starver scales both codes of a ratio alike.
- The drift at tt comes mostly from the NMOS starvers, at fs mostly from the inverters.
- The main ring adds 0.25 % to the main feature at both corners, as R23 found.

### Process against mismatch on the landed ring

Each feature's span over the five nominal corners against its standard deviation over the 24 draws.

| feature | span over the corners | sigma at tt | sigma at fs | ratio at tt | ratio at fs |
|---|---|---|---|---|---|
| pair | 4.164 % | 0.120 % | 0.153 % | 34.6 | 27.2 |
| below | 5.489 % | 0.153 % | 0.187 % | 35.8 | 29.4 |
| between | 2.407 % | 0.061 % | 0.084 % | 39.6 | 28.7 |
| far | 16.775 % | 0.502 % | 0.386 % | 33.4 | 43.5 |
| main | 17.426 % | 0.782 % | 0.662 % | 22.3 | 26.3 |
| drift | 6.150 K | 0.092 K | 0.167 K | 66.8 | 36.7 |

The main feature, the one the rule of attempt 1 uses, has the lowest ratio at tt. Every ratio of
auxiliary counts places a die among the corners better than it does.

### The search

`embers match` screens a grid of 96 rings and draws the ones that pass.

| device | sizes tried, W by L in um |
|---|---|
| PMOS starver | 0.51, 0.77 and 1.02, by 2 and 4 |
| NMOS starver, two fingers | 1.44 and 2.16, by 2 and 4 |
| inverter NMOS, the PMOS twice as wide | 0.42 and 0.84, by 0.35 and 0.7 |

The starvers grow at most twice in width and length. Their lengths are those the device sweeps hold, so
`embers size` can bias each candidate at its own starvers' flat points from the sweeps. Each candidate is
run at tt and 25 °C at code 104 of its own DAC line, and the screen takes these figures.

- The capacitance of each internal node between starver and inverter, and of the stage load. ngspice's
  operating point of the kit models gives the junction and overlap capacitance of the starver's drain
  and the inverter's source on the internal node. The load takes those of the two drains on the output
  and the gate capacitance of the next stage. Each figure is the mean of the input held low and high.
  The extracted landed ring adds 1.11 fF of wiring to each output and 0.18 fF to each internal node, the
  means over its stages, and every candidate keeps these. The landed ring's PMOS node comes to 1.06 fF
  against 3.96 fF of load, close to the 0.9 and 5 fF of R27.
- The unstarved share, the period with both starver gates fully on (V_BIASP at 0 V, V_BIASN at VREG)
  over the period at the code. It is an upper bound, because a starver fully on still adds its
  on-resistance.
- The frequency and the current.
- A predicted spread of each quantity, each group's spread on the landed ring scaled by the square root
  of its gate area ratio, as the kit's threshold offsets scale. The predicted objective is the mean of
  the predicted variance over the landed ring's for A0 at code 104, pair, below, far and drift.

A candidate passes if both internal nodes stay within a quarter of the load, its unstarved share is no
larger than the landed ring's, it draws 20 uA or less, and it runs at least a third as fast as the landed
ring. The last bound keeps T_cal within three times attempt 1's and the counter within two more bits.
Those that pass are drawn 8 times at tt (seeds 101 to 108), and the ring of least measured objective
against the landed ring over the same seeds is chosen.

| candidate | PMOS node / load | NMOS node / load | MHz | uA | unstarved | gate area a stage, um2 | predicted | bounds missed |
|---|---|---|---|---|---|---|---|---|
| landed, p 0.51x2, n 1.44x2, inverter 0.42x0.35 | 0.27 | 0.38 | 29.9 | 7.6 | 18.4 % | 4.34 | 0.66 | node |
| p 1.02x4, n 2.16x4, inverter 0.84x0.7 | 0.17 | 0.21 | 8.3 | 5.6 | 15.1 % | 14.48 | 0.18 | speed |
| p 0.77x4, n 2.16x4, inverter 0.84x0.7 | 0.15 | 0.21 | 6.9 | 5.0 | 16.0 % | 13.48 | 0.19 | speed |
| p 1.02x4, n 1.44x4, inverter 0.84x0.7 | 0.17 | 0.17 | 6.2 | 4.1 | 12.8 % | 11.60 | 0.21 | speed |
| p 1.02x2, n 2.16x4, inverter 0.84x0.7 | 0.17 | 0.21 | 12.4 | 7.1 | 18.9 % | 12.44 | 0.21 | unstarved |
| p 0.77x2, n 2.16x4, inverter 0.84x0.7 | 0.15 | 0.21 | 10.7 | 6.3 | 19.1 % | 11.94 | 0.23 | unstarved |
| p 1.02x4, n 2.16x2, inverter 0.84x0.7 | 0.17 | 0.21 | 10.8 | 7.4 | 18.0 % | 10.16 | 0.24 | none |
| p 1.02x4, n 2.16x4, inverter 0.84x0.35 | 0.27 | 0.34 | 13.1 | 7.1 | 7.3 % | 13.60 | 0.26 | node |

The report lists the twelve of least predicted objective, and `candidates.csv` all 96. Of the 95 besides
the landed ring, 71 miss the node bound, 35 the unstarved share and 24 the speed, and one passes. Only
the wider and longer inverter keeps both nodes within a quarter of the load, because its gate adds to
the load more than its source adds to the node. The same inverter slows the ring, and only one such ring
keeps a third of the landed speed without a larger unstarved share.

| ring, 8 draws at tt | A0 at code 104 | pair | below | far | drift | objective |
|---|---|---|---|---|---|---|
| p 1.02x4, n 2.16x2, inverter 0.84x0.7 | 0.376 % | 0.035 % | 0.046 % | 0.156 % | 0.077 K | 0.45 |
| landed | 0.704 % | 0.066 % | 0.102 % | 0.402 % | 0.067 K | 1.00 |

The drawn ring halves the spread of A0 and of every ratio, leaves the drift about where it was, draws no
more current and takes 2.3 times the gate area a stage. It is the matched ring, and `embers size`
writes it into `design/sizing.toml` with its biases, V_BIASP 0.823 V and V_BIASN 0.776 V from the tt
flat points of its starvers in the sweeps. The prediction puts the landed ring itself at 0.66, because
the groups together fall short of the whole, and the matched ring at 0.24 against 0.45 from its draws.
It ranks the candidates but does not replace their draws.

### The matched ring

`embers characterise matched` runs the matched ring at the five corners on the study DAC line, 2.5 mV a
code with code 80 at the sized biases. It takes 12000 steps a period, because at the landed ring's 8000
halving the step moved its frequencies by up to 4.2e-6. At 12000, halving the step moves the ten
frequencies of the pair at 50 °C by at most 2.1e-6. One resized candidate of the search made ngspice
give up at the first time point after its operating point, as R27's probe saw. The retry of such a run
now starts from a dead ring, with VREG ramped from 0 V over 500 ps and EN rising at 20 ns, and counts
only the edges after EN. On the landed ring at tt, code 104 and 25 °C, the two starts agree to 1.2e-8.

The pair search of attempt 1, the plain ratio's T_A1 - T1 at T1 = 60 °C for pairs 20 codes apart, on
runs every eighth code at 25 and 60 °C.

| pair | tt | ss | ff | sf | fs | worst, K |
|---|---|---|---|---|---|---|
| 72 and 92 | +5.8 | +6.3 | +4.7 | +6.3 | +2.9 | 6.3 |
| 80 and 100 | +3.6 | +5.1 | +2.0 | +5.6 | +2.9 | 5.6 |
| 88 and 108 | +0.9 | +3.2 | -1.1 | +4.9 | +2.4 | 4.9 |
| 96 and 116 | -1.8 | +1.3 | -4.0 | +4.1 | +1.6 | 4.1 |
| 104 and 124 | -3.9 | -0.4 | -6.2 | +3.2 | +0.4 | 6.2 |

The report lists every pair from code 0. The search picks codes 96 and 116, 40 and 90 mV above the tt
flat code. Their worst plain ratio, 4.1 K, is a little worse than the landed ring's 3.5 K at its pair.

| corner | flat code | MHz at the pair, 20 to 80 °C | most uA | leakage at 80 °C, nA |
|---|---|---|---|---|
| tt | 56 | 9.82 to 12.58 | 9.41 | 15.0 |
| ss | 70 | 7.78 to 10.60 | 7.06 | 2.1 |
| ff | 46 | 11.78 to 14.55 | 12.45 | 92.0 |
| sf | 89 | 7.52 to 10.89 | 7.28 | 0.9 |
| fs | 54 | 10.13 to 13.11 | 11.80 | 264.0 |

- The flat codes come from the two rough passes at 20 and 80 °C, as in part one. They spread over 43
  codes, 108 mV, against 27 codes on the landed ring, and all lie on the DAC line.
- Leakage is the supply current of the stopped ring (EN low) at 80 °C, biased at code 96, from an
  operating point.
- The unstarved share at tt and code 104, from the search, is 18.0 % against the landed ring's 18.4 %.
- T_cal and K scale from attempt 1's bounds with the slowest pair frequency over the calibration
  temperatures, 7.65 MHz (sf, 25 °C, code 96) against 23.70 MHz (ss, 25 °C, code 104). T_cal grows from
  2.3 to 7.1 ms, and the main ring at up to 384 MHz then counts to 2.74e6, which needs 22 bits, 23 with
  the architecture's one-bit margin. The second half derives both again on the matched ring.

`design/sizing.toml` now holds the matched ring. The layout generators draw it without change, and
`signoff run` passes drc, lvs and pex on both rings with `ember_ring_aux` at 739 um2, up from 528 um2.
The `ring_freq` bench now runs the auxiliary ring for 4 us, because at ss and 20 °C it needs about 2 us
for the edges it measures. Its stretch rows at the sized biases give 5.5 to 9.3 MHz and 3.9 to 9.7 uA.

### Spread over the choosing draws

All 24 draws at tt and at fs of each ring, each at its own pair's lower code and features.

| quantity | landed at tt | matched at tt | landed at fs | matched at fs |
|---|---|---|---|---|
| A0 at the lower pair code | 0.725 % | 0.449 % | 0.610 % | 0.365 % |
| pair | 0.120 % | 0.054 % | 0.153 % | 0.099 % |
| below | 0.153 % | 0.084 % | 0.187 % | 0.108 % |
| between | 0.061 % | 0.027 % | 0.084 % | 0.056 % |
| far | 0.502 % | 0.274 % | 0.386 % | 0.268 % |
| main | 0.782 % | 0.540 % | 0.662 % | 0.456 % |
| drift | 0.092 K | 0.112 K | 0.167 K | 0.041 K |

| process against mismatch | landed at tt | matched at tt | landed at fs | matched at fs |
|---|---|---|---|---|
| pair | 34.6 | 82.1 | 27.2 | 45.2 |
| below | 35.8 | 63.3 | 29.4 | 49.4 |
| between | 39.6 | 87.5 | 28.7 | 42.1 |
| far | 33.4 | 57.9 | 43.5 | 59.0 |
| main | 22.3 | 58.7 | 26.3 | 69.4 |
| drift | 66.8 | 72.5 | 36.7 | 198.2 |

- The matched ring spreads A0 about 40 % less and every ratio of auxiliary counts about half as much,
  and each feature now places a die among the corners two to three times better than on the landed ring.
- Its drift at tt spreads more, 0.112 against 0.092 K of T_A1 at 60 °C. At tt the landed ring's drift
  came mostly from the NMOS starvers, whose area grew only 1.5 times. Three sigma of it is 0.34 K at
  60 °C, more than half the PTAT line once carried to 80 °C, so the second half must judge whether the
  NMOS starver needs more area.
- A test works the spread of A0 at tt from the values listed in `matched_all.csv` and
  `landed_all.csv` with the textbook formula and checks it against the study's figure.

### Run time

The ngspice logs of the committed runs add up to 5.5 CPU-hours. The landed ring's draws took 2.1, the
search 1.4, the matched ring at the corners 1.1 and its draws 0.9. Runs made again and overwritten add to
this. They are the search before the unstarved share took its present definition and the matched ring
at 8000 steps a period. The calls' own timings, Python and xschem included, give 7.6 CPU-hours for all of
it. The aim was 6 CPU-hours, which the committed runs meet and the whole work missed by 1.6.

### Misses of the third part

- The search grid holds the starver lengths of the device sweeps, 2 and 4 um. Longer starvers would need
  sweeps at those lengths, and were not tried.
- The node capacitances come from the models with the landed ring's wiring, not from the extracted
  matched ring.
- The unstarved share is an upper bound at one code at tt, not the starved part of each edge.
- The matched ring's drift at tt spreads more than the landed ring's.
- The predicted spread from the group contributions is optimistic by about two on the drawn candidate.
- The matched ring has not been run after extraction, nor at ss, ff and sf under mismatch.

## Third part, second half: the rule with curvature

This half fits attempt 2's rule on the matched ring, judges it on draws that chose nothing, sets the
least separations of the calibration temperatures and derives the bounds for the later blocks. It ends
with attempt 2's figure for the `cal_error` row.

Every figure below is printed by `embers matched-calibration-study` from the committed data in
`design/matched_calibration` and the rule that `embers fit-matched-rule` wrote there, unless a section
names another run. The data were made on 2026-12-24 with ngspice 45 and the sky130A models under
`$PDK_ROOT`, one ngspice thread a run.

### The draws

Every corner has seeds of its own, because a seed gives the same draw in each corner's mismatch section,
and no seed of attempt 1 (1 to 12) or of the matching (101 to 124) is used again.

| file | dies | seeds | used for |
|---|---|---|---|
| `training.csv` | 40 | tt 201 to 208, ss 211 to 218, ff 221 to 228, sf 231 to 238, fs 241 to 248 | fitting the rule, choosing its features and the separations |
| `unseen.csv` | 64 | tt 301 to 320, fs 381 to 400, ss 321 to 328, ff 341 to 348, sf 361 to 368 | judging only |
| `extracted.csv`, `extracted_halved.csv` | 2 | none | the extracted rings at tt and fs, and a half-step check at tt and 50 °C |
| `supply.csv` | 5 | none | the nominal corners with VREG and both taps 0.5 % high |
| `slipped_nmos_0.42x2_nf1.csv` | 1 | none | the starver slip at tt |

Each die counts the auxiliary ring at codes 96 and 116 at 25, 40, 45, 50, 60, 70, 75 and 80 °C, and
at codes 56, 80 and 104 at 25 °C. It counts the main ring every 5 °C from 20 to 80 °C. The nominal
corners come from `matched_corners.csv` and, for the main ring, from part one's `rings.csv`, because the
main ring has not changed. The worst corner for the second set of twenty unseen draws is the one that sets
the PTAT line on the training draws, fs.

- The auxiliary ring takes 12000 steps a period and the main ring 6000, as in the matched ring's corner
  runs. On the extracted ring at tt and 50 °C, halving the step moves the pair by 9.4e-7 and 1.0e-6 and
  the main ring by 1.1e-6.
- Each die and ring runs in one ngspice session, with the temperature set between transients. A test
  runs a mismatch draw of the main ring both ways and finds the same frequency to the last digit.
- The main and auxiliary rings of a die run in separate sessions with the same seed. Over the 24 choosing
  draws of the third part, their ln counts correlate by -0.11 to 0.0 at tt and fs, which is within the
  sampling error of zero for 24 draws.

The first fit showed a double edge. Two sf training draws stood out at T1 = 40 °C, and a longer
transient of sf_seed238 at 40 °C and code 96 showed the cause. The starved output rises through 0.9 V, dips by 0.7 mV as the
next stage switches, and rises through 0.9 V again, so the old edge finder counted two edges 0.12 ns
apart. A rising edge now counts only after the wave has fallen below a quarter of VREG. The fix moved 5 of
the 1280 training runs, all at sf, by up to 1.4e-3. Of the 1763 kept runs of the third part it moved one,
code 104 of the nominal sf ring at 25 °C, by 1.3e-3. `matched_corners.csv` was measured again from its
runs, and the pair table of the third part now gives sf's figures with it. The pair search still picks
codes 96 and 116.

### The drift model

The rule models the pair's ratio as T ln R = c (1 + e x + g x²) with x = T - T0. At T0 the readings give
c directly, and the ratio's T0 ln R0 / ln R1 = T_raw gives T1 as the root of
g x² + (e - 1 / T_raw) x + 1 - T0 / T_raw = 0 that joins the linear solution as g goes to zero. The engine
`corrected` of `embers.calibrate` solves it, reads attempt 1's rules with g = 0 as before, and still
refuses a die whose features lie more than a tenth of the fitted span outside it.

The rule predicts e as a linear function of the die's T0 features, and g as a constant or as a linear
function of the same features. Both are fitted by least squares over every training die and every
calibration temperature above T0, seven a die. The features are the ratios of part two with one more ratio
of auxiliary counts.

| feature | ratio of counts at T0 |
|---|---|
| pair | code 116 over code 96 |
| below | code 96 over code 80 |
| between | code 116 over code 104 |
| far | code 96 over code 56 |
| main | main ring over code 96 |

### Choosing the features

We tried every set of at most two features, each with g constant and with g on the features, 31 rules in
all. Each is judged by leaving one corner out: the rule is fitted on the other four corners' draws, and
T_A1 on the left-out corner's draws is carried to a reading at 80 °C through the main code's line. The
choice is the rule of least worst error over the five corners and T1 of 40, 45, 50, 60 and 70 °C.

| features | g | worst left-out error at 80 °C | least PTAT line, at T1 |
|---|---|---|---|
| between, far | constant | 0.69 | 0.79 at 70 |
| pair, main | constant | 1.00 | 0.71 at 50 |
| below, main | constant | 1.10 | 1.09 at 70 |
| between, main | constant | 1.56 | 1.02 at 40 |

The PTAT line column is defined below. The least PTAT line of all 31 rules is 0.68 °C, from below and
between with g on them at T1 45 °C. No rule brings it within 0.5 °C at any T1.

| feature | span over the five corners | sigma within the corners' draws | process to mismatch |
|---|---|---|---|
| pair | 0.04459 | 0.00052 | 85.4 |
| below | 0.05317 | 0.00060 | 89.1 |
| between | 0.02348 | 0.00030 | 79.5 |
| far | 0.15841 | 0.00183 | 86.5 |
| main | 0.31701 | 0.00452 | 70.1 |

Every ratio of auxiliary counts places a die among the corners better than the main feature does, and all
lie within 80 to 90. The chosen rule uses two of them.

| term | e, per K | g, per K² | fitted from | to |
|---|---|---|---|---|
| intercept | +3.0109e-03 | +6.0400e-07 | | |
| between | -2.9112e-02 | | 0.12034 | 0.14453 |
| far | +1.3978e-03 | | 0.56776 | 0.72944 |

The bend of 6.0e-7 per K² is the curvature of R25. It is worth 1.2e-3 of T ln R at 70 °C.

### Leaving a corner out and the separations

The table gives, for each corner, the mean reading error at 80 °C of its training draws through a rule
fitted on the other four corners. That mean is the corner residual of R24. The PTAT line adds 3 sigma of
the chosen rule's own errors on the corner's draws to the residual's size, and takes the worst corner.

| T1, °C | tt | ss | ff | sf | fs | PTAT line |
|---|---|---|---|---|---|---|
| 40 | +0.306 | +0.589 | -0.044 | +0.079 | -0.481 | 1.096 (fs) |
| 45 | +0.249 | +0.484 | -0.064 | +0.116 | -0.408 | 1.036 (fs) |
| 50 | +0.192 | +0.375 | -0.076 | +0.150 | -0.326 | 0.966 (fs) |
| 60 | +0.085 | +0.151 | -0.070 | +0.208 | -0.136 | 0.801 (fs) |
| 70 | -0.006 | -0.075 | -0.019 | +0.251 | +0.096 | 0.787 (fs) |

No T1 fits the line in 0.5 °C. The closest is T1 = 70 °C at 0.787 °C, so the least separations are those
of T1/T2 70/80 °C, 45 K for T1 and 10 K for T2, and we state them as a miss.

- The engine sees only T_A1 and T_M2. Its own least separations therefore sit below the true ones by the
  largest error of those on the training draws at 70/80 °C, and are 44.5 K for T_A1 and 9.8 K for
  T_M2 - T_A1. The rule file carries them, and `embers calibrate` uses them. No unseen draw of the
  15-stage main ring of attempt 2 calibrated at 70/80 °C is refused. With the chosen main ring, whose bend
  pulls T_M2 low, the engine refuses dies at ss calibrated at 25/70/80 °C even when T_A1 is close to true.
- T2 enters only the engine's residual, not the reading, so the row for T2 = 75 °C equals the row for
  T2 = 80 °C at T1 = 50 °C.
- At fs, 3 sigma of the draws alone is 0.69 °C at T1 = 70 °C. The table below gives the spread of the
  reading error at 80 °C within each corner's training draws at T1 = 70 °C, for rules with g constant.

| features | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| none | 0.074 | 0.105 | 0.150 | 0.128 | 0.044 |
| between | 0.025 | 0.036 | 0.063 | 0.062 | 0.240 |
| far | 0.057 | 0.114 | 0.127 | 0.125 | 0.059 |
| between, far | 0.054 | 0.065 | 0.106 | 0.055 | 0.230 |

The between feature predicts the drift of a draw at tt, ss, ff and sf and cuts their spread by half or
more. At fs it does the opposite and spreads the draws five times as far as no feature does, because its
weight carries the ratio's mismatch at fs into e. The rule still reads mismatch as process at fs, as R23
found for attempt 1's main feature.

### Unseen draws

Each unseen draw calibrated at T0 = 25 °C and T1/T2 as given, and read every 5 °C from 20 to 80 °C. The
statistics are taken at the temperature where the mean plus or minus 3 sigma reaches furthest, which is
80 °C in every row. The worst draw is the draw and temperature of largest error. The PTAT part is T_A1's
error carried to 80 °C. The last column counts the draws that the engine's separations refuse. The
range check refused none.

| corner | T1/T2 | draws | mean | sigma | mean - 3 sigma | mean + 3 sigma | worst draw | PTAT part, mean ± 3 sigma | refused |
|---|---|---|---|---|---|---|---|---|---|
| tt | 40/80 | 20 | +0.550 | 0.103 | +0.24 | +0.86 | +0.74 (seed303) | +0.27 ± 0.30 | 20 |
| tt | 45/80 | 20 | +0.465 | 0.101 | +0.16 | +0.77 | +0.65 (seed303) | +0.22 ± 0.30 | 20 |
| tt | 50/80 | 20 | +0.381 | 0.099 | +0.08 | +0.68 | +0.56 (seed303) | +0.17 ± 0.29 | 20 |
| tt | 60/80 | 20 | +0.219 | 0.095 | -0.07 | +0.50 | +0.40 (seed303) | +0.08 ± 0.28 | 20 |
| tt | 70/80 | 20 | +0.073 | 0.091 | -0.20 | +0.35 | +0.25 (seed303) | +0.00 ± 0.27 | 0 |
| tt | 50/75 | 20 | +0.381 | 0.099 | +0.08 | +0.68 | +0.56 (seed303) | +0.17 ± 0.29 | 20 |
| ss | 40/80 | 8 | +0.982 | 0.042 | +0.86 | +1.11 | +1.03 (ss_seed325) | +0.49 ± 0.13 | 8 |
| ss | 45/80 | 8 | +0.843 | 0.042 | +0.72 | +0.97 | +0.89 (ss_seed325) | +0.41 ± 0.13 | 8 |
| ss | 50/80 | 8 | +0.697 | 0.042 | +0.57 | +0.82 | +0.75 (ss_seed325) | +0.32 ± 0.13 | 8 |
| ss | 60/80 | 8 | +0.396 | 0.041 | +0.27 | +0.52 | +0.44 (ss_seed325) | +0.13 ± 0.13 | 8 |
| ss | 70/80 | 8 | +0.086 | 0.040 | -0.03 | +0.21 | -0.16 (ss_seed328, 55 °C) | -0.05 ± 0.12 | 0 |
| ss | 50/75 | 8 | +0.697 | 0.042 | +0.57 | +0.82 | +0.75 (ss_seed325) | +0.32 ± 0.13 | 8 |
| ff | 40/80 | 8 | -0.101 | 0.148 | -0.54 | +0.34 | -0.28 (ff_seed345) | -0.08 ± 0.45 | 8 |
| ff | 45/80 | 8 | -0.127 | 0.147 | -0.57 | +0.31 | -0.30 (ff_seed345) | -0.10 ± 0.44 | 8 |
| ff | 50/80 | 8 | -0.143 | 0.146 | -0.58 | +0.30 | -0.32 (ff_seed345) | -0.12 ± 0.44 | 8 |
| ff | 60/80 | 8 | -0.141 | 0.144 | -0.57 | +0.29 | -0.32 (ff_seed345) | -0.12 ± 0.43 | 8 |
| ff | 70/80 | 8 | -0.089 | 0.143 | -0.52 | +0.34 | -0.26 (ff_seed345) | -0.07 ± 0.43 | 0 |
| ff | 50/75 | 8 | -0.143 | 0.146 | -0.58 | +0.30 | -0.32 (ff_seed345) | -0.12 ± 0.44 | 8 |
| sf | 40/80 | 8 | +0.502 | 0.080 | +0.26 | +0.74 | +0.66 (sf_seed363) | +0.00 ± 0.25 | 8 |
| sf | 45/80 | 8 | +0.474 | 0.080 | +0.23 | +0.71 | +0.63 (sf_seed363) | +0.03 ± 0.25 | 8 |
| sf | 50/80 | 8 | +0.441 | 0.081 | +0.20 | +0.68 | +0.60 (sf_seed363) | +0.06 ± 0.25 | 8 |
| sf | 60/80 | 8 | +0.360 | 0.082 | +0.12 | +0.60 | +0.52 (sf_seed363) | +0.10 ± 0.25 | 8 |
| sf | 70/80 | 8 | +0.255 | 0.081 | +0.01 | +0.50 | +0.41 (sf_seed363) | +0.12 ± 0.24 | 0 |
| sf | 50/75 | 8 | +0.441 | 0.081 | +0.20 | +0.68 | +0.60 (sf_seed363) | +0.06 ± 0.25 | 8 |
| fs | 40/80 | 20 | -0.695 | 0.170 | -1.20 | -0.19 | -1.05 (fs_seed390) | -0.57 ± 0.51 | 20 |
| fs | 45/80 | 20 | -0.634 | 0.172 | -1.15 | -0.12 | -0.99 (fs_seed390) | -0.52 ± 0.52 | 20 |
| fs | 50/80 | 20 | -0.564 | 0.175 | -1.09 | -0.04 | -0.93 (fs_seed390) | -0.46 ± 0.53 | 20 |
| fs | 60/80 | 20 | -0.392 | 0.181 | -0.94 | +0.15 | -0.78 (fs_seed390) | -0.32 ± 0.55 | 20 |
| fs | 70/80 | 20 | -0.178 | 0.188 | -0.74 | +0.39 | -0.58 (fs_seed390) | -0.14 ± 0.57 | 0 |
| fs | 50/75 | 20 | -0.564 | 0.175 | -1.09 | -0.04 | -0.93 (fs_seed390) | -0.46 ± 0.53 | 20 |

Errors are in °C and at 80 °C unless the worst draw names another temperature.

- At the accepted T1/T2 of 70/80 °C the whole reading stays within ±0.74 °C at 3 sigma at every corner,
  and the worst of the 64 draws reads 0.58 °C low, fs_seed390 at 80 °C.
- The worst T1 is 40 °C, where fs reaches 1.20 °C at 3 sigma and fs_seed390 reads 1.05 °C low.
- One draw, fs_seed390, leaves more than the PTAT line's 0.5 °C at T1 = 70 °C, with a PTAT part of
  -0.54 °C. Its test stays in as a listed miss.
- The unseen draws' PTAT part at T1 = 40 °C averages +0.49 °C at ss and -0.57 °C at fs and falls towards
  zero as T1 rises, so a constant g fits the corners' bends only on average.

### The extracted rings

The extracted rings at tt and fs, calibrated with the same rule.

| die | T1/T2 | T_A1 - T1, K | worst error, °C | PTAT part, °C |
|---|---|---|---|---|
| extracted, tt | 40/80 | +0.367 | +1.441 at 80 | +1.346 |
| extracted, tt | 60/80 | +0.787 | +1.293 at 80 | +1.237 |
| extracted, tt | 70/80 | +0.989 | +1.239 at 80 | +1.209 |
| extracted, fs | 40/80 | -0.146 | -0.727 at 80 | -0.537 |
| extracted, fs | 60/80 | -0.218 | -0.446 at 80 | -0.342 |
| extracted, fs | 70/80 | -0.163 | -0.253 at 80 | -0.199 |

| die | MHz at code 96, 25 °C | between | far |
|---|---|---|---|
| tt | 9.8802 | 0.12854 | 0.62133 |
| extracted, tt | 8.7866 | 0.12678 | 0.61677 |
| fs | 10.1742 | 0.14426 | 0.72768 |
| extracted, fs | 9.0333 | 0.14539 | 0.73912 |

The report gives every T1. The extracted ring at tt reads 1.21 °C high in its PTAT part at T1 = 70 °C,
more than twice the line. Extraction adds wiring capacitance, which slows the ring by 11 % and moves the
between feature by -0.0018, six times its sigma within a corner. The rule reads that move as process. It
was fitted on schematic draws only, and a feature with a large weight turns any move that is not process
into error, here extraction.

### The budget

At 80 °C with T0 = 25 °C and T1/T2 70/80 °C. The PTAT line here is the leave-one-corner-out residual at
T1 = 70 °C plus 3 sigma of the unseen draws' PTAT part, worst over the corners. The lines without a
figure keep their allocation, and the bounds below say what the later blocks must meet to hold them.

| source | allocation, °C | attempt 1, °C | attempt 2, °C |
|---|---|---|---|
| main code's curvature, period | 0.3 | 0.27 | 0.14 (ss_seed217) |
| PTAT quantity after the rule | 0.5 | 1.17 (fs_seed11) | 0.66 (fs) |
| VREG's drift and curvature | 0.2 | bound | bound |
| bias noise, VIN movement and temperature drift during a reading | 0.2 | bound | bound |
| quantisation of the calibration readings | 0.15 | bound | bound |
| quantisation of M in a reading | 0.1 | not computed | not computed |
| VREG moving between calibration and use | 0.2 | bound | bound |
| ring jitter and LDO noise in a normal reading | 0.25 | not computed | not computed |
| margin | 0.1 | | |
| sum | 2.0 | 2.64 | 2.00 |

- On the schematic draws the lines sum to 2.00 °C, at the row and with no room. The PTAT line misses its
  0.5 °C by 0.16 °C, and the main code's line leaves 0.16 °C of its allocation unused.
- On the extracted ring at tt the PTAT part alone is 1.21 °C, and with the tt draws' 3 sigma of 0.27 °C it
  comes to about 1.5 °C. The budget would then sum to about 2.8 °C.
- The cause at fs is the between feature's mismatch, and at tt after extraction its move with the wiring.
  Both are moves of a feature that the rule reads as process.

Attempt 2 misses. The PTAT line stays above 0.5 °C on the schematic draws and far above it after
extraction. The next step is attempt 3 of the architecture, which takes the absolute scale from the
difference of two pnp_05v5 base-emitter voltages in the LDO's bipolar core and leaves the DAC to trim only
what remains. Any later rule must be fitted on the extracted view.

### Bounds for the later blocks

Each bound comes from the sensitivities of the chosen rule's reading at 80 °C at each nominal corner,
calibrated at 70/80 °C, and is the worst over the corners. Each takes a share of its budget line. The line
for bias noise, VIN movement and temperature drift has five items, and each takes a fifth of it, 0.04 °C.
The VREG slope and curvature take half of their line each.

| bound | figure | comes from | worst corner | block |
|---|---|---|---|---|
| T_cal | 5.51 ms or more | 827 mK at 1 ms for one count in every reading, for 0.15 °C | ss | `ember_core` counter |
| K | 23 bits | the main ring at up to 384 MHz (ff_seed344, 20 °C), 2.1e6 counts in 5.51 ms, and one bit of margin | ff | `ember_core` counter |
| DAC pair | codes 96 and 116, V_BIASP 0.783 and 0.733 V, V_BIASN 0.816 and 0.866 V | the matched ring's pair search | | `ember_core` DAC |
| DAC range and feature codes | codes 56 to 116, V_BIASP 0.883 to 0.733 V, with codes 56 and 104 counted once at T0 | the rule's features | | `ember_core` DAC |
| DAC step | 2.5 mV within 0.075 % | 53.2 °C per unit of relative step error | sf | `ember_core` DAC |
| bias held between the T0 and T1 readings | 0.022 mV | 1.84 °C per mV at step 1 | fs | `ember_core` DAC and `ember_ldo` |
| noise on each calibration count | 2.8e-6 rms, relative, at 3 sigma | 4747 °C per unit of relative error on every count | ff | `ember_ldo` and the main ring search |
| VREG within one step, any shape | a band of 3 ppm | 26400 °C per unit of ln VREG, each count at its worst | ff | `ember_ldo` |
| VREG within one step, a linear ramp | 95 ppm over the step | the main count half the ramp from the pair's centre | sf | `ember_ldo` |
| temperature within one step, any shape | a band of 4.4 mK | 18.1 °C per K, each count at its worst | sf | datasheet |
| temperature within one step, a linear ramp | 55 mK over the step | the main count half the ramp from the pair's centre | sf | datasheet |
| VREG slope over 20 to 80 °C | 2.66 ppm/K | 0.0376 °C per ppm/K | fs | `ember_ldo` |
| VREG curvature over 20 to 80 °C | 0.073 ppm/K² | 1.38 °C per ppm/K² | fs | `ember_ldo` |
| VREG moved between calibration and use | 337 ppm, 0.61 mV | 0.59 °C per 1000 ppm, through the main count | sf | `ember_ldo` |
| main code's curvature | 0.3 °C at 80 °C as period | its budget line, 0.14 °C now | ss_seed217 | main ring search |

- A step counts the pair as code 96, 116, 116, 96 and then the main ring, one T_cal window each. A linear
  drift then leaves the pair's ratio alone to first order. `ember_core` may also put the main count between
  the two 116 counts, which cancels a linear drift of the main count as well.
- VIN moves VREG through the LDO's line regulation, so the VIN allowed during one step is the VREG figure
  over that regulation, which `ember_ldo` sets.
- VREG off nominal at every reading moves the reading by at most 1.1e-4 °C per ppm (ff) and needs no bound.
- The first half scaled attempt 1's 2.3 ms to 7.1 ms by the pair's frequency. Taken on the matched ring
  at T1 = 70 °C, T_cal is 5.51 ms.

### The starver slip on the matched ring

`embers characterise calibration-draws --set slipped` runs the slip of the planted starver fault on the
matched ring at tt. The fault draws the NMOS starver at a tenth of its width, which the kit raises to its
least, so the slip as drawn is the NMOS starver at 0.42 by 2 um in one finger, about a fifth of its
2.16 um in two fingers. It runs at the good bench's pair and feature codes with no code search.

| T1, °C | the engine | T_A1 - T1 without the range check, K | worst error without it, °C |
|---|---|---|---|
| 40 | refused, between is 0.15672 against 0.12034 to 0.14453 | -4.10 | -14.83 at 80 |
| 50 | refused, the same | -6.94 | -15.12 at 80 |
| 70 | refused, the same | -12.92 | -15.74 at 80 |

The report gives every T1. The range check refuses the slipped die at every T1, and without it the die
would read about 15 °C low at 80 °C.

### What the kit's statistics cannot show

- The kit varies process only through its five corners. Leaving a corner out judges the rule on a process
  point it never saw, but each such point is one of five, and a die between or beyond the corners is not
  tested.
- The mismatch sections vary thresholds only. The kit varies neither mobility nor the devices'
  temperature coefficients between dies, so a drift that comes from those is outside the training.
- The extracted view holds one wiring. A layout change moves the features as extraction did here.
- A rule that passes here is a simulation result.

### Run time

The ngspice logs of this half's committed runs add up to 8.55 CPU-hours. The training draws took 2.85,
the unseen draws 4.67, the extracted rings 0.63, the supply runs 0.32 and the slip 0.08. The extracted auxiliary runs took twice their share, because the schematic periods
left their first window too short and every one ran again with a longer window. The aim was 6 CPU-hours.

### Misses of the second half

- No T1 brings the PTAT line within 0.5 °C. The least is 0.79 °C at T1 = 70 °C on the training draws and
  0.66 °C on the unseen draws.
- The extracted ring at tt reads 1.21 °C high in its PTAT part. The rule was fitted on schematic draws.
- fs_seed390 leaves 0.54 °C at T1 = 70 °C.
- The separations are set on a grid of five T1, so the least T1 may lie between 60 and 70 °C.
- The bias sensitivities at T1 = 70 and 80 °C take the local slope of ln f in code from the grids at 25
  and 60 °C, scaled by the pair's own slope, because the corner runs hold only the pair there.
- Part one's and part two's data were measured with the old edge finder. Their raw files are gone, so they
  were not measured again. Of the third part's 1763 raw files still in the work folders, the landed ring's
  draws among them, one held a double edge.
- The runs took 8.55 CPU-hours against the aim of 6.
 ## Fourth part: attempt 3 begins, the calibration with the LDO's own VREG

This part starts the third recorded attempt at the `cal_error` row, the plan of the architecture's "Attempt 3:
the yardstick". Attempt 2 was judged with VREG held at 1.8 V. Here each ring draw of attempt 2 takes the VREG
of its own draw of `ember_ldo`, at every temperature, in every count and in both bias taps. The figures have
no device noise. The noise, the LDO's requirement and the reference cores follow in the second part.

Every figure below is printed by `embers joint-calibration-study` from the committed data in
`design/joint_calibration`, `design/matched_calibration` and `design/ldo/settling.csv`, unless a section names
another run. The data were made on 2026-12-25 with ngspice 45 and the sky130A models under `$PDK_ROOT`, one
ngspice thread a run.

### The LDO draws

`embers characterise vreg-draws` runs `ember_ldo` on its schematic at VIN 3.3 V and no load, as the `ldo_temp`
bench runs it. One operating point comes from a 1 ms transient, and then each temperature from 20 to 80 °C in
5 °C steps takes a 10 mV sweep of VIN whose second point is VREG. Each draw carries the kit's mismatch with
its own seed. The passives sit at their own level through the kit's `rescap` sections, because the combined
library has no section that pairs a MOS corner with passives off nominal.

| draws | corners and passives | seeds | pair with |
|---|---|---|---|
| training | the five corners, nominal passives, 8 each | tt 501 to 508, ss 511 to 518, ff 521 to 528, sf 531 to 538, fs 541 to 548 | the 40 training ring draws |
| unseen | the five corners, nominal passives, 20 at tt and fs and 8 elsewhere | tt 601 to 620, ss 621 to 628, ff 641 to 648, sf 661 to 668, fs 681 to 700 | the 64 unseen ring draws |
| resistor corners | tt's transistors with the passives high and low, 20 each | 701 to 720 and 721 to 740 | tt's unseen ring draws |
| sign-off pairings | ss with high passives, ff with low, and the crossings, 8 each | 741 to 748, 761 to 768, 751 to 758, 771 to 778 | the unseen ring draws of their corner |
| without mismatch | each corner and passive level above, one each | none | none, the shape the draws scatter about |

No seed is used twice, and no ring draw of attempts 1 and 2 used one of them. The resistor corners and
pairings reuse the ring draws of their MOS corner with LDO draws of their own.

`embers joint-calibration-study` gives VREG at T0 and its chord slope over 20 to 80 °C by corner and passive
level.

| corner | passives | draws in band | draws off band | VREG at T0, mV | sigma, mV | slope, ppm/K | sigma, ppm/K | range, ppm/K | without mismatch, ppm/K |
|---|---|---|---|---|---|---|---|---|---|
| tt | high | 20 | 0 | 1788.81 | 17.79 | -3.37 | 16.42 | -33.0 to +32.5 | -6.55 |
| tt | low | 20 | 0 | 1792.93 | 16.76 | +1.35 | 17.02 | -42.8 to +21.4 | +2.31 |
| tt | nominal | 28 | 0 | 1799.40 | 13.13 | -0.89 | 12.86 | -24.1 to +19.4 | -0.09 |
| ss | high | 8 | 0 | 1791.42 | 20.57 | -22.37 | 22.74 | -49.9 to +5.1 | -24.94 |
| ss | low | 8 | 0 | 1784.02 | 19.10 | -25.04 | 15.30 | -44.6 to +3.6 | -16.18 |
| ss | nominal | 16 | 0 | 1791.78 | 18.95 | -19.06 | 15.88 | -51.9 to +2.3 | -18.57 |
| ff | high | 8 | 0 | 1794.36 | 22.37 | +23.90 | 21.14 | -17.3 to +49.4 | +12.78 |
| ff | low | 8 | 0 | 1801.30 | 19.14 | +17.40 | 15.04 | -7.8 to +39.4 | +21.78 |
| ff | nominal | 16 | 0 | 1807.97 | 17.67 | +23.53 | 17.72 | -16.5 to +44.8 | +19.36 |
| sf | nominal | 16 | 0 | 1795.20 | 14.19 | +10.04 | 14.86 | -24.0 to +36.4 | +4.01 |
| fs | nominal | 27 | 1 | 1798.69 | 16.32 | -1.39 | 16.93 | -32.9 to +33.9 | -1.53 |

- VREG's value spreads by 13 to 22 mV at one sigma, 0.7 to 1.2 %. Its slope spreads by 13 to 23 ppm/K at one
  sigma about the corner's own slope.
- Without mismatch the slope is -0.09 ppm/K at tt, -18.6 at ss and +19.4 at ff. The resistors high and low
  move it to -6.6 and +2.3 ppm/K at tt, the figures of R31.

One draw, fs_seed697, reads 3.296 V at 75 °C and 1.808 V at 70 and 80 °C. The joint study judges its ring
draw, fs_seed397, as failed. We probed the draw with small decks whose run folders are not committed.

- The same deck at 75 °C alone gives 3.296 V again, so the 10 mV sweep from 3.29 V lands there.
- An operating point at 75 °C from the same 1 ms transient, without the sweep, gives 1.8078 V, and so do VIN
  ramps from zero in 1 us and in 1 ms with `uic`.
- At the 3.296 V solution two nodes of the reference's resistor string sit near -2.6e7 V and the reference
  output at 4.46 V, above VIN. It is a false DC solution, and a transient that starts from its node voltages
  stays there for 2 ms.

The `ldo_temp` bench runs the same sweep, so a sample of it can land on such a solution too.

### The rings

The ring draws are attempt 2's, with their runs at nominal VREG in `design/matched_calibration`. Their main
ring is the 15-stage ring at L 0.35 um of attempt 2, not the 21-stage ring that the ring search chose later.
R32 asks for the rule to be fitted again on the extracted core with the chosen ring, and that comes later.

A count at VREG off nominal is the count at nominal times (V / 1.8 V) to the power of its supply gain, d ln f
/ d ln VREG with both taps moving with VREG. The gains come from the runs at VREG 0.5 % high at each nominal
corner. `embers characterise calibration-draws --set supply` now runs the main ring at every reading
temperature, 20 to 80 °C in 5 °C steps. It was run again with `--main-netlist` on the 15-stage ring, netlisted
from the tree of commit 58679dc, because the schematic now holds the chosen ring. The 135 runs the file held
before came out the same to the last digit, and `embers matched-calibration-study` prints the same report as
before. The runs at found codes take their gains from the corner runs that `embers characterise found-codes`
adds on the code grid.

| corner | main at 25 C | code 96 at 25 C | code 116 at 25 C | main at 80 C | code 96 at 80 C | code 116 at 80 C |
|---|---|---|---|---|---|---|
| tt | 1.074 | 3.193 | 2.859 | 1.048 | 2.596 | 2.381 |
| ss | 1.114 | 3.556 | 3.194 | 1.076 | 2.824 | 2.586 |
| ff | 1.052 | 2.947 | 2.640 | 1.035 | 2.439 | 2.246 |
| sf | 1.017 | 3.663 | 3.409 | 0.977 | 2.832 | 2.664 |
| fs | 1.188 | 3.618 | 3.029 | 1.167 | 2.970 | 2.536 |

A die takes its corner's gains, so the transfer is first order in VREG and ignores the die's own mismatch in
its gains. `embers characterise second-route` checks it on the unseen die whose VREG at T0 lies furthest from
nominal, with both rings run at that die's own VREG and the taps scaled with it.

| ring | °C | VREG, mV | first order, ppm | transient, ppm | ratio |
|---|---|---|---|---|---|
| main | 25 | 1834.11 | +19749 | +19491 | 1.013 |
| aux code 96 | 25 | 1834.11 | +55331 | +54543 | 1.014 |
| aux code 116 | 25 | 1834.11 | +49569 | +49139 | 1.009 |
| main | 80 | 1837.84 | +21538 | +21255 | 1.013 |
| aux code 96 | 80 | 1837.84 | +50747 | +50129 | 1.012 |
| aux code 116 | 80 | 1837.84 | +46725 | +46372 | 1.008 |

The first-order transfer is within 1.4 % of the runs at 1.9 % of VREG off nominal.
`test_the_first_order_transfer_against_the_runs_at_the_dies_own_vreg` holds each of the six within 10 %.

### Codes found at T0

With fixed codes, VREG's value moves the taps and every count with them. The engine now also takes a rule with
a target count. At T0 the die counts upwards from a low code and takes as its lower code the lowest whose
auxiliary count over T_cal reaches the target. The pair and the feature codes keep their offsets from it, so
the DAC moves the bias to absorb VREG's offset and the process's, to within a code. The readings hold the
count of the code below as well, and `calibrate` refuses readings whose lower code is not the lowest to reach
the target.

- The target is the largest multiple of 100 counts at T0 over 1 ms that leaves every training die's far
  feature code at 0 or above and its upper code four codes below the DAC's top. It is 7900 counts.
- `embers characterise found-codes` runs each die's auxiliary ring at its found codes at nominal VREG, the six
  codes at T0 and the pair at 70 and 80 °C. A die's found code comes from the spline of its runs at T0, so the
  runs go round until every die's own runs hold its code and the code below. Every found code was confirmed
  after the first round.
- The rule on found codes is fitted and judged at T0, 70 and 80 °C only, and only on the nominal-passive dies.
  At the 14 s a run these took, the pair at the five other calibration temperatures would have cost about 4
  CPU-hours more, and the resistor corners' and pairings' own found codes about 2.8.

### The rules refitted on the joint dies

`embers fit-joint-rules` fits the rule again on the 40 joint training dies, for fixed codes and for found
codes, with the same selection of features, leaving a corner out and the same separations. It writes
`fixed_rule.toml` and `found_rule.toml`, and the study refuses committed rules that the training dies no
longer give.

At fixed codes the selection picks the pair and below ratios, and at found codes the main feature alone.

| codes | features | least T1, °C | PTAT line at that T1, °C | its corner |
|---|---|---|---|---|
| fixed | pair, below | 60 | 3.61 | ff |
| found at T0 | main | 70 | 2.14 | ff |

- Neither rule brings the PTAT line near 0.5 °C. Attempt 2's rule, fitted with VREG held, had 0.79 °C.
- At found codes the selection takes the main count against the lower code's. The lower code's count is within
  a code of the target on every die, so this feature is nearly the main count alone.
- The leave-one-corner-out table at fixed codes runs over T1 of 40 to 70 °C, and at found codes only at 70 °C.

### The joint dies beside attempt 2

The 3 sigma envelope of the reading error over 20 to 80 °C at each T1 that a column's rule accepts. The first
column judges the same ring draws with VREG held at 1.8 V, so the resistor corners and pairings repeat their
MOS corner's figure there. A failed die is one the engine cannot calibrate, and a refused one is calibrated
but refused by the separations.

| dies | T1/T2 | attempt 2, VREG held, C | attempt 2's rule, joint, C | refitted, fixed codes, C | found codes, C |
|---|---|---|---|---|---|
| tt | 60/80 | T1 not accepted | T1 not accepted | 2.20 | T1 not accepted |
| tt | 70/80 | 0.35 | 1.90, 2 refused | 2.05 | 1.73 |
| ss | 60/80 | T1 not accepted | T1 not accepted | 1.18 | T1 not accepted |
| ss | 70/80 | 0.21 | 1.24, 2 refused | 1.33 | 1.45 |
| ff | 60/80 | T1 not accepted | T1 not accepted | 2.99 | T1 not accepted |
| ff | 70/80 | 0.52 | 2.41, 1 failed | 3.02 | 1.80 |
| sf | 60/80 | T1 not accepted | T1 not accepted | 0.99 | T1 not accepted |
| sf | 70/80 | 0.50 | 0.87 | 0.93 | 1.46 |
| fs | 60/80 | T1 not accepted | T1 not accepted | 2.81, 1 failed | T1 not accepted |
| fs | 70/80 | 0.74 | 2.69, 2 failed, 6 refused | 3.14, 1 failed | 1.88, 1 failed |
| tt_high | 60/80 | T1 not accepted | T1 not accepted | 3.06 | not run |
| tt_high | 70/80 | 0.35 | 2.70, 2 refused | 2.90 | not run |
| tt_low | 60/80 | T1 not accepted | T1 not accepted | 2.49 | not run |
| tt_low | 70/80 | 0.35 | 2.14, 1 refused | 2.31 | not run |
| ss_high | 60/80 | T1 not accepted | T1 not accepted | 0.81 | not run |
| ss_high | 70/80 | 0.21 | 0.95, 2 refused | 1.08 | not run |
| ff_low | 60/80 | T1 not accepted | T1 not accepted | 3.70 | not run |
| ff_low | 70/80 | 0.52 | 3.27, 1 refused | 3.73 | not run |
| ss_low | 60/80 | T1 not accepted | T1 not accepted | 1.71 | not run |
| ss_low | 70/80 | 0.21 | 1.65, 2 refused | 1.67 | not run |
| ff_high | 60/80 | T1 not accepted | T1 not accepted | 4.72 | not run |
| ff_high | 70/80 | 0.52 | 3.30, 1 failed | 4.75 | not run |

The worst draw of each column over every group and accepted T1.

| rule and codes | dies | T1/T2 | worst draw, C |
|---|---|---|---|
| attempt 2, VREG held | fs | 70/80 | -0.58 (fs_seed390, 80 C) |
| attempt 2's rule, joint | ff_high | 70/80 | +2.15 (ff_seed346 with ff_high_seed776, 80 C) |
| refitted, fixed codes | fs | 70/80 | +2.57 (fs_seed387 with fs_seed687, 80 C) |
| found codes | fs | 70/80 | -1.26 (fs_seed395 with fs_seed695, 80 C) |

- With VREG held, attempt 2 reads within 0.74 °C at 3 sigma. With each die's own VREG its rule reads within
  3.30 °C at ff_high and 2.69 °C at fs.
- Refitting the rule at fixed codes on the joint training dies does not help, 4.75 °C at ff_high and 3.14 °C
  at fs, because no auxiliary feature sees VREG.
- Codes found at T0 bring ff and fs down to 1.80 and 1.88 °C and tt to 1.73 °C, but sf rises to 1.46 °C from
  the 0.87 °C of attempt 2's rule. They were not run at the resistor corners and pairings.
- At 70/80 °C the best column of each nominal group still leaves 0.87 to 1.88 °C at 3 sigma, against a budget
  line of 0.2 °C for VREG's drift and curvature and 0.5 °C for the PTAT quantity.

### VREG's causes

Each cause alone is applied to each judged die through attempt 2's rule and through the rule refitted at fixed
codes. VREG's value is the
draw's VREG at T0 held at every temperature. The process slope is the shape over temperature of its corner's
LDO without mismatch, the mismatch slope is the draw's own shape less that one, and the resistors' slope is
the shape of the LDO without mismatch at the draw's passive level less that at nominal passives. The four add
up to the draw's VREG, which `test_the_four_causes_add_up_to_the_whole_profile` holds.

Through attempt 2's rule at T1/T2 70/80 °C.

| dies | value, C | process slope, C | mismatch slope, C | resistors, C | all together, C |
|---|---|---|---|---|---|
| tt | +0.21 +- 1.66 | -0.03 +- 0.00 | -0.05 +- 0.83 | +0.00 +- 0.00 | +0.13 +- 1.67 |
| ss | +0.05 +- 1.51 | -0.44 +- 0.00 | +0.15 +- 0.70 | +0.00 +- 0.00 | -0.24 +- 1.09 |
| ff | -0.32 +- 3.56 | +0.43 +- 0.00 | +0.19 +- 1.45 | +0.00 +- 0.00 | +0.28 +- 2.30 |
| sf | +0.01 +- 0.28 | +0.04 +- 0.00 | +0.04 +- 0.82 | +0.00 +- 0.00 | +0.09 +- 0.64 |
| fs | +0.12 +- 1.00 | -0.09 +- 0.00 | +0.06 +- 1.78 | +0.00 +- 0.00 | +0.11 +- 2.63 |
| tt_high | +0.51 +- 2.52 | -0.03 +- 0.00 | +0.07 +- 1.17 | -0.16 +- 0.00 | +0.40 +- 2.17 |
| tt_low | +0.32 +- 2.38 | -0.03 +- 0.00 | -0.02 +- 1.21 | +0.06 +- 0.00 | +0.34 +- 1.67 |
| ss_high | +0.23 +- 1.73 | -0.44 +- 0.00 | +0.06 +- 1.53 | -0.15 +- 0.00 | -0.29 +- 0.69 |
| ff_low | -0.11 +- 3.54 | +0.43 +- 0.00 | -0.10 +- 1.08 | +0.06 +- 0.00 | +0.29 +- 2.99 |
| ss_low | +0.43 +- 1.58 | -0.44 +- 0.00 | -0.20 +- 1.03 | +0.06 +- 0.00 | -0.13 +- 1.63 |
| ff_high | +0.64 +- 3.24 | +0.43 +- 0.00 | +0.26 +- 1.52 | -0.16 +- 0.00 | +1.15 +- 2.11 |

Through the rule refitted at fixed codes at T1/T2 60/80 °C.

| dies | value, C | process slope, C | mismatch slope, C | resistors, C | all together, C |
|---|---|---|---|---|---|
| tt | +0.22 +- 1.73 | -0.03 +- 0.00 | -0.05 +- 0.82 | +0.00 +- 0.00 | +0.13 +- 1.71 |
| ss | +0.05 +- 1.49 | -0.43 +- 0.00 | +0.14 +- 0.70 | +0.00 +- 0.00 | -0.23 +- 1.06 |
| ff | -0.58 +- 4.07 | +0.43 +- 0.00 | +0.18 +- 1.46 | +0.00 +- 0.00 | +0.04 +- 2.90 |
| sf | +0.01 +- 0.25 | +0.04 +- 0.00 | +0.04 +- 0.80 | +0.00 +- 0.00 | +0.09 +- 0.64 |
| fs | +0.07 +- 1.11 | -0.10 +- 0.00 | +0.06 +- 1.75 | +0.00 +- 0.00 | +0.04 +- 2.64 |
| tt_high | +0.54 +- 2.63 | -0.03 +- 0.00 | +0.07 +- 1.16 | -0.16 +- 0.00 | +0.42 +- 2.25 |
| tt_low | +0.34 +- 2.48 | -0.03 +- 0.00 | -0.02 +- 1.21 | +0.07 +- 0.00 | +0.36 +- 1.74 |
| ss_high | +0.22 +- 1.71 | -0.43 +- 0.00 | +0.06 +- 1.53 | -0.15 +- 0.00 | -0.29 +- 0.67 |
| ff_low | -0.11 +- 3.74 | +0.43 +- 0.00 | -0.10 +- 1.08 | +0.07 +- 0.00 | +0.28 +- 3.16 |
| ss_low | +0.43 +- 1.55 | -0.43 +- 0.00 | -0.20 +- 1.02 | +0.06 +- 0.00 | -0.13 +- 1.59 |
| ff_high | +0.33 +- 4.33 | +0.43 +- 0.00 | +0.25 +- 1.52 | -0.17 +- 0.00 | +0.84 +- 3.46 |

- VREG's value is the largest line, 1.0 to 3.6 °C at 3 sigma through attempt 2's rule. Attempt 2 gives 1.1e-4
  °C per ppm of VREG off nominal at ff, and ff's 17.7 mV sigma is 9800 ppm, so a hand calculation gives 3.2 °C
  at 3 sigma against the 3.56 °C printed.
- The process slope gives -0.44 °C at ss and +0.43 °C at ff. As a hand calculation, ff's +19.4 ppm/K through
  the 0.0238 °C per ppm/K that the settling section prints for attempt 2's rule at tt gives +0.46 °C.
- The mismatch slope gives 0.7 to 1.8 °C at 3 sigma, the most at fs.
- The resistor corners give -0.16 °C with the passives high and +0.06 °C low, R31's lines.
- A die's value and mismatch slope come from the same LDO draw, so the lines do not add as independent causes.
  All together they give 0.6 to 3.0 °C at 3 sigma.

### The settling tail

`embers characterise settling` runs the `ldo_step` bench's load step on `ember_ldo` at the three sign-off
corners, with the bench's 50 uA and with the chosen main ring's own current (14.74, 12.15 and 16.72 uA), and
at tt with the ring's current at 20, 50 and 80 °C. The mean of VREG's error is taken over T_w from t_s after
the step, with t_s of the energy model and T_w of the chosen ring. A single main count over T_cal does not see
the tail, so a normal reading carries it through the main count alone.

| case | corner | °C | step, uA | t_s, us | T_w, us | 1 mV settling, us | tail mean, ppm | 1 us later, ppm | single T_cal count, °C |
|---|---|---|---|---|---|---|---|---|---|
| tt_bench | tt | 27 | 50 | 3.35 | 3.82 | 3.41 | 231.0 | 379.8 | -0.126 |
| tt_ring | tt | 27 | 14.74 | 3.35 | 3.82 | 7.88 | 1909.0 | 2581.5 | -1.038 |
| ss_cold_bench | ss_cold | 20 | 50 | 7.76 | 4.75 | 7.94 | -98.4 | 29.9 | +0.054 |
| ss_cold_ring | ss_cold | 20 | 12.15 | 7.76 | 4.75 | 8.96 | 322.5 | 84.7 | -0.175 |
| ff_hot_bench | ff_hot | 80 | 50 | 7.27 | 2.82 | 7.35 | 437.3 | 365.7 | -0.238 |
| ff_hot_ring | ff_hot | 80 | 16.72 | 7.27 | 2.82 | 7.21 | 85.2 | 63.8 | -0.046 |
| tt_ring_20c | tt | 20 | 14.74 | 3.35 | 3.82 | 7.82 | 1924.0 | 2480.4 | -1.046 |
| tt_ring_50c | tt | 50 | 14.74 | 3.35 | 3.82 | 8.10 | 1788.2 | 2890.9 | -0.972 |
| tt_ring_80c | tt | 80 | 14.74 | 3.35 | 3.82 | 8.37 | 1468.1 | 3227.2 | -0.798 |

- With its own current the main ring starts on a tail of about 1900 ppm at tt. The step of 14.74 uA settles to
  1 mV in 7.9 us, not in the 3.35 us that the 50 uA step takes and that the energy model uses for t_s. VREG
  first dips by 240 mV and then overshoots by 8 mV about 5 us after the step.
- That tail reads about 1.0 °C low at tt with a single calibration count, four to five times R33's estimate.
- A calibration that sums normal conversions with the same sequence carries the same tail, and only its change
  over temperature is left, -0.039 °C at worst, at 50 °C. The tail falls by 7.6 ppm/K, and a linear change of
  the main count alone is absorbed by the calibration's own main counts. Tests hold that a constant tail in
  every main count cancels and that the error doubles with the tail's slope and changes sign with it.

### Run time

This part's runs took 7.8 CPU-hours against an aim of 4, from the ngspice logs where they hold timing. The
probes of fs_seed697 and of the settling deck's tolerances are not counted, as their logs hold none.

| runs | CPU-hours | source |
|---|---|---|
| LDO draws, 187 draws at 13 temperatures | 0.36 | the shell's timer, as the LDO's logs hold no timing |
| supply runs of the 15-stage main ring and the pair | 0.87 | logs |
| supply runs on the wrong main ring, run twice and thrown away | 1.71 | logs, without two killed sessions |
| codes found at T0, 979 runs of 103 dies and 131 corner runs | 4.71 | logs |
| second route | 0.06 | logs, with a first call on the wrong main ring |
| settling tail, 9 load steps and 3 of a first call | 0.08 | the run folders' file times |

The supply runs first took the chosen 21-stage ring at L 1.2 um, and the ring ran too slowly for its windows.
The second call took the schematic's 21 stages at attempt 2's sizes, and it was stopped when the second route
showed the main ring 27 % slow. The files that `calibration-draws` and `second-route` write now name the main
ring on their first line. The found codes took about 14 s a run, with ten runs a die.

### Misses of the fourth part

- At 70/80 °C the best column of each nominal group leaves 0.87 to 1.88 °C at 3 sigma, against 0.74 °C with
  VREG held, and the resistor corners and pairings reach 3.30 °C through attempt 2's rule (ff_high). No rule
  of this part meets the row.
- The rule at found codes is fitted and judged at 70/80 °C only and at nominal passives only.
- The rules are fitted on the schematic with attempt 2's 15-stage main ring, not on the extracted core with
  the chosen ring, as R32 asks.
- A die takes its corner's supply gains. The second route holds them within 1.4 % on one die.
- fs_seed397's LDO draw landed on a false DC solution at 75 °C, and its die counts as failed.
  `test_the_sweep_at_75_c_finds_the_regulating_solution` stays in as a listed miss.
- With the ring's own current, VREG settles to 1 mV in 7.9 us at tt, not in the 3.35 us of t_s. A single main
  count over T_cal leaves about 1.0 °C in every reading, and the energy model's t_s is short.
- The runs took 7.8 CPU-hours against the aim of 4, 1.7 of them on the wrong main ring.

## Fourth part, second half: noise, the LDO's requirement and the reference cores

The first half measured the calibration with each die's own VREG but without noise. This half carries the
noise of the rings and of `ember_ldo` through the engine, weighs three remedies for flicker, states what the
whole LDO must hold for the budget to close, and tries four reference cores. Every figure is printed by
`embers noise-study` from `design/count_noise` and `design/reference_cores`, or by `embers
reference-cores-study` from the second, unless a section names another run. The runs were made on
2026-12-25 with ngspice 45 and the sky130A models, one ngspice thread a run.

### Noise through the engine

Each count's relative frequency noise has two kinds of source.

- The ring's own devices. `embers characterise count-noise` puts a source of ±2 mV in series with the gate of
  one device of every stage and measures the ring's frequency at both signs. Half the difference of the
  logarithms over the shift, divided by the stages, is the frequency's sensitivity to one device's gate. The
  auxiliary ring runs at the pair's codes at 25, 70 and 80 °C and at the feature codes at 25 °C, the chosen
  21-stage main ring at the same temperatures, all at the five corners. Each device's gate noise comes from a
  `.noise` run of the kit's model at its operating point. A starver of the auxiliary ring sits at its bias
  with its drain at half VREG. Every other device only switches, and it is taken diode-connected at the
  ring's mean current.
- VREG. The whole `ember_ldo` on its schematic runs a `.noise` analysis at each corner and step
  temperature, and its generators are summed in seven groups (the core's pnp, resistors and MOS, the
  amplifier's pair and the rest of it, the divider and the output stage), flicker apart. VREG's relative noise
  reaches a count through the count's supply gain from attempt 2's supply runs.

The engine's sensitivity of the reading at 80 °C to each count, at T1/T2 70/80 °C on the nominal dies with
attempt 2's rule, weighs each count's mean of its noise. A step counts the pair as low, high, high, low, then
the feature codes at T0, then the main ring, each over T_cal. Within a step every source is summed with the
phases of its windows, so noise slower than a step is common to its counts and cancels where their weights
do. We take the steps as 10 minutes apart, so each step's noise runs from 1.67 mHz and the steps are
independent. Slower movement of VREG is drift, which the VREG lines of the budget hold. A normal reading is
the main count over T_w, 3.59 us at 80 °C, through the engine's sensitivity to it. The band ends at half the
main ring's frequency.

| source | calibration, 3 sigma | normal reading, 3 sigma |
|---|---|---|
| VREG, the core's pnp | 1.67 (fs) to 2.96 °C (sf) | 0.36 to 0.71 °C |
| VREG, the core's MOS | 0.37 to 0.44 °C | 0.35 to 0.41 °C |
| VREG, the amplifier's pair | 0.08 to 0.10 °C | 0.05 to 0.06 °C |
| VREG, every other group | 0.05 °C or less | 0.06 °C or less |
| auxiliary ring's devices | 0.12 °C or less, most from the NMOS starver and inverter | none |
| main ring's devices | 0.11 to 0.12 °C, most from the NMOS inverter | 0.10 to 0.11 °C |
| all | 1.73 (fs) to 2.99 °C (sf) | 0.52 to 0.83 °C |

The flicker of the core's single-unit pnp sets both figures. VREG's mean over T_cal from 1.67 mHz carries 301
to 616 uV rms, 388 at tt and 80 °C, and the amplifier's pair 12 to 14 uV of it. Both the calibration
and a normal reading see it, because a single main count has nothing to cancel it against.

Three checks hold the method, in `tests/test_count_noise.py`.

- White noise of known density through one mean over T gives S / 2T, and through two interleaved counts of
  opposite sign S / T, within 1 %.
- An ngspice transient of 10 s with a 1/f source from `trnoise` gives a record whose density we fit. The
  propagated variance of five windows weighed as a step agrees with the same windows taken on the record
  within 20 % in rms, and within 1.2 % on the test's record.
- The sensitivities of the auxiliary ring's two starvers and of the main ring's NMOS inverter at tt and 80 °C,
  run again at ±4 mV (`shift_check.csv`), agree with those at ±2 mV within 0.13 %. The test holds them within
  5 %.

The LDO's noise follows its operating point closely. At ngspice's default tolerances after a 1 ms
transient, as `ldo_noise` ran it, the mean over T_cal at tt came out 2968 uV from 0.1 Hz. Settled for 1 s at
reltol 1e-8 it is 330 uV. The noise runs of this study settle that way and agree within 5 % with runs at reltol
1e-7. The `ldo_noise` bench now settles the same way, and it gives 315 to 330 uV over the three sign-off
corners (`signoff sim signoff/ember_monitor.toml ldo_noise --schematic`). The figures the project quoted
before, 1270 to 2970 uV, were several times too high, but still far past the bound.

### Flicker removed by design

| remedy | calibration, 3 sigma | calibration and reading, 3 sigma |
|---|---|---|
| as drawn | 2.99 °C (sf) | 3.10 °C |
| the amplifier chopped | 2.99 °C | 3.10 °C |
| the amplifier and the core's MOS chopped | 2.98 °C | 3.09 °C |
| the amplifier's pair at 16 times the area | 2.99 °C | 3.10 °C |
| the core's MOS and the amplifier's pair at 16 times the area | 2.98 °C | 3.09 °C |
| two auxiliary rings, the amplifier as drawn | 1.59 °C | 1.79 °C |
| two auxiliary rings, the amplifier and the core's MOS chopped | 1.59 °C | 1.79 °C |

- Chopping at 100 kHz from the SoC's clock, 551 periods in each T_cal, leaves the chopped devices' flicker
  density at 100 kHz as a floor. It removes the amplifier's share, but that share is small beside the pnp's,
  which a chopper of the core's MOS loop cannot reach.
- Larger gates divide the group's flicker by their area and help as little, for the same reason.
- Counting the pair's codes side by side on two auxiliary rings, swapped between the halves of the step, makes
  VREG's noise common to both counts of each ratio, and it halves the calibration's error. The normal reading
  keeps its 0.83 °C.

| remedy | area | quiescent current | energy | ports |
|---|---|---|---|---|
| chopping the amplifier | 8 switches, 1.7 um² of gate | 1.6 nA of switch drive while calibrating | none in a normal reading | a chopping clock input |
| chopping the amplifier and the core's MOS | 16 switches, 3.4 um² of gate | 3.2 nA while calibrating | none in a normal reading | a chopping clock input |
| the amplifier's pair at 16 times | 4800 um² of gate | none | none | none |
| the core's MOS and the pair at 16 times | 102394 um² of gate | none | none | none |
| two auxiliary rings | a second ring of 739 um² and a 19-bit counter with its latches | 9.4 uA more while calibrating | none in a normal reading | a second 19-bit count or a multiplexer |

Gate areas are W × L from the schematic, without wells and wiring. The switch drive charges each switch's gate
to 3.3 V once a chopping period.

### The LDO's requirement

Attempt 2's lines that do not depend on the LDO keep their figures: the main code's curvature 0.14 °C, the
PTAT line 0.66 °C, VIN and temperature during a step 0.20 °C, the two quantisations 0.15 and 0.10 °C and the
margin 0.10 °C. All are systematic. The PTAT line holds a residual of the rule beside its 3 sigma part, so we
add it linearly. The ring's own noise, 0.20 °C at 3 sigma for calibration and reading together, is random.
Each of the LDO's five lines then takes an equal share, 0.157 °C, so that the systematic lines added and the
random ones in quadrature sum to 2.0 °C.

| line | kind | C per unit | limit | ember_ldo |
|---|---|---|---|---|
| VREG's value over mismatch, 3 sigma | random | 0.0622 °C/mV | 2.52 mV | 34.6 mV |
| VREG's slope over mismatch, 3 sigma | random | 0.0376 °C per ppm/K | 4.16 ppm/K | 35.4 ppm/K |
| VREG's slope at the resistor corners | systematic | 0.0376 °C per ppm/K | 4.16 ppm/K | 6.55 ppm/K |
| VREG's mean over T_cal from 1.67 mHz, rms | random | 0.00537 °C/uV | 29.2 uV | 576 uV |
| loaded line regulation, VIN 3.0 to 3.6 V at 50 uA | systematic | 0.329 °C/mV | 0.476 mV | 1.80 mV |

The units per °C are attempt 2's sensitivities at the worst nominal corner (`embers
matched-calibration-study`), and for the noise the engine's figure above over VREG's rms at sf. The present
LDO's value and slope are 3 sigma over the 20 unseen draws at tt of the first half, its resistor slope the
larger at tt with the passives high and low, and its line regulation the `ldo_line` bench on the schematic.
`embers fit-ldo-requirement` writes the limits to `design/count_noise/requirement.toml`, `embers noise-study`
refuses a committed file that differs, and a figure past any limit is a miss. `ember_ldo` misses every line,
by 14 times on its value, 8.5 on its slope over mismatch, 1.6 at the resistor corners, 20 on its noise and
3.8 on its line regulation.

### Reference cores tried

Each core runs alone from 3.3 V with its own start-up, and VREG is VREF times a divider gain of 1.8 V over
the core's VREF at tt. Slopes are chords over 20 to 80 °C. The 30 draws at tt take seeds 1001 to 1030, which
nothing else used, and no core was sized or chosen on them.

| core | noise over T_cal, uV | slope at the corners, ppm/K | change at the passive levels, ppm/K | slope over draws, 3 sigma, ppm/K | value, 3 sigma, mV | Iq at tt, nA | gate, um² |
|---|---|---|---|---|---|---|---|
| present | 419 | -24.8 (ss) to +13.2 (ff) | -6.8 and +2.8 | 51.2 | 49.5 | 444 | 6513 |
| pnp, two stacked base-emitter differences, one resistor type | 203 | -0.8 to +1.1 | -0.7 and +0.5 | 40.6 | 40.9 | 647 | 9081 |
| resistorless, MOS self-cascodes on one pnp | 43 | -10.0 (sf) to +9.5 (fs) | +9.8 and -11.6 | 8.6 | 14.6 | 274 | 4088 |
| present with the PTAT mirror rotated | 419 | as the present core | as the present core | 48.0 | 23.3 | 444 | 6513 |

- Of the pnp cores with one resistor type, two stacked base-emitter differences gave the least noise (203 uV
  against 407 with four times the units and 317 with twice the current), and it was run at every case.
- The resistorless core still moves with the passive level, since the kit's passive corners also scale the
  pnp's saturation current. One resistor type alone does not remove R31.
- Rotating the mirror halves the value's spread, because the mirror sets it, but it leaves the slope's spread,
  which the resistors set in both pnp cores (12.1 of 17.1 ppm/K in the present core with the resistors'
  mismatch alone). We checked that a rotation keeps each device's drawn offset with the device. The mean of the
  static rotations says nothing of the mirror's flicker under switching.
- The core decks settle for 1 s at reltol 1e-8 for the noise and run the temperatures at reltol 1e-5. At the
  default tolerances one draw settled at 20 °C on a false state with VREF at 4.53 V.

### The choice

With the requirement's limits, and the whole LDO's noise as the core's and the rest of `ember_ldo`'s in
quadrature, no core meets the requirement with the amplifier as drawn or chopped.

| core | value | slope over draws | resistor slope | noise | line | within 0.4 uA and 4000 um² |
|---|---|---|---|---|---|---|
| present | 19.7 | 12.3 | 1.6 | 14.4 | 3.8 | no |
| pnp, stacked | 16.2 | 9.8 | 0.2 | 7.0 | 3.8 | no |
| resistorless | 5.8 | 2.1 | 2.8 | 1.6 | 3.8 | no, 88 um² over |
| present, mirror rotated | 9.3 | 11.5 | 1.6 | 14.4 | 3.8 | no |

Each figure is a multiple of its limit. The nearest is the resistorless core, 5.8 times over on VREG's value
and 3.8 times on the line regulation, which is the amplifier's and the pass device's and no core changes. Two
auxiliary rings would halve the noise line's share of the calibration, but the value's spread is the largest
miss, and only codes found at T0 address it (the first half). We choose no core here. The resistorless core
with two auxiliary rings comes nearest, with VREG's value left to codes found at T0, and it is where the
reference that replaces the present one should start.

### Run time of the second half

| runs | CPU-hours | source |
|---|---|---|
| shift runs, 660 transients, and the gate noise, 330 `.noise` runs | 2.78 | the shell's timer of the characterisation process, with a few LDO noise runs at the default tolerances that it began before it was stopped |
| LDO noise, 30 runs, and the shift check, 6 transients | 0.10 | the shell's timer |
| reference cores, the committed run and the superseded ones | 1.34 | the decks' CPU time as logged, and about 4 minutes estimated for the sizing trials |
| probes of the deck timing and tolerance | about 0.05 | the shell's timer |

The second half took about 4.3 CPU-hours against the aim of 4. The shift runs took coarser steps than the
calibration's runs, 3000 a period, and many of the auxiliary ring's runs at 25 °C were run again with a
longer window, which doubled their time.

### Misses of the second half

- No reference core with any remedy meets the LDO's requirement. The nearest misses by 5.8 times on VREG's
  value.
- The calibration's noise reaches 1.73 to 2.99 °C at 3 sigma and a normal reading's 0.52 to 0.83 °C, against
  the budget's 0.45 °C for both noise lines, and `embers:bound:noise` stays open.
- The lower edge of 1.67 mHz assumes steps 10 minutes apart. Flicker below it is counted as drift, which no
  bench measures over the part's life.
- The switching devices' gate noise is taken at the ring's mean current, an approximation of a device that
  conducts only while it switches. The auxiliary ring's and main ring's device lines are 0.12 °C or less,
  so a factor of two in them moves the total little.
- The DAC's resistor string adds noise to the bias taps beyond VREG's, which is not modelled.
- The main ring's supply gain is attempt 2's 15-stage ring's, applied to the chosen 21-stage ring's devices.
- Chopping is modelled as a floor at the chopping frequency, not as a switched simulation, and the chopper's
  residual ripple and charge injection are not assessed.
- The present LDO's line regulation comes from the `ldo_line` bench's figure, which no committed data file
  holds.
