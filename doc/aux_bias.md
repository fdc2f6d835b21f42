# Auxiliary ring bias and sizes

The auxiliary ring of `ember_monitor` counts a frequency proportional to absolute temperature. Each of its
14 starved stages holds a PMOS starver gated at V_BIASP and a NMOS starver gated at V_BIASN, and equation (3)
of "A 0.02 nJ Self-calibrated 65nm CMOS Delay Line Temperature Sensor" (section II.A) gives the bias at which
a starver's I_ds/T stays flat over 20 to 80 °C. This note records how Embers characterises the candidate
starvers, solves for that bias, chooses the starvers and their split, and what the ring does at the solved
biases.

Every figure below comes from the committed generated files under `design/devices` and `design/aux_ring`,
printed by `embers compare`. The runs that wrote them are named in each section. All were made on
2026-12-24 with ngspice 45 and the sky130A models under `$PDK_ROOT`, one ngspice thread a run.

## Device sweeps and the fitted model

`embers characterise devices` sweeps each candidate starver alone at W 1 um and |V_DS| 0.9 V, over |V_GS|
from 0.2 to 1.4 V in 10 mV steps and 20 to 80 °C, at tt, ss, ff, sf and fs.

| flavour | lengths swept, um |
|---|---|
| nfet_01v8, nfet_01v8_lvt, pfet_01v8 | 0.15, 0.5, 1, 2, 4 |
| pfet_01v8_lvt | 0.35, 0.5, 1, 2, 4 |

The shortest length of each flavour is swept for the slip of a short starver. pfet_01v8_lvt has no model
below 0.35 um.

The model is equation (1) carried into moderate inversion by the EKV interpolation,

    I = I0 (T/T0)^(2 - alpha_mu) ln^2(1 + exp(x/2)),   x = (V_GS - V_TH(T)) / (n kT/q),

with V_TH(T) = V_TH(T0) - alpha_v (T - T0) and T0 = 25 °C. In weak inversion it falls back to equation (1).
The flat points lie in moderate inversion, where neither the exponential of equation (1) nor the square
law holds, and the five constants cannot follow a device over decades of current and still place its flat
point. Trial
fits over 1 nA to 20 uA, which we did not keep, left residuals of several percent in ln I and moved the
predicted flat point by up to 35 mV as the window changed. Embers therefore fits in two passes. The first
runs over 1 nA to 20 uA. The second keeps the gate voltages within 0.1 V of the model's own stationary
point and repeats until that point settles. The window follows the model, never the ngspice flat point.

The local fit leaves an rms residual in ln I of 0.01 to 0.74 % over all solved starvers. Its constants are
local ones. For pfet_01v8_lvt n comes out near 3, which is the slope factor of the EKV curve at the flat
point and not the subthreshold slope. A test fits a synthetic sweep made from known constants and recovers
each to 1e-4.

## Flat points: equation (3) as printed, the stationary point and ngspice

For each starver and corner Embers gives two solutions from the fitted model.

- The stationary point, d(I/T)/dT = 0 at 50 °C, solved numerically.
- Equation (3) as printed, a (V - V_TH)^2 + b (V - V_TH) + c = 0 with a = k/q, b = -alpha_v V_T and
  c = (alpha_mu - 1) e n^2 V_T^3. The printed e is read both as Euler's number and as the electron charge.

The ngspice flat point is where I/T at 80 °C equals I/T at 20 °C in the sweep itself. For the drawn
starvers `embers compare` gives the following, |V_GS| in volts and differences from ngspice in mV.

| starver | corner | ngspice | stationary | diff | printed, e = q | diff | printed, e = 2.718 |
|---|---|---|---|---|---|---|---|
| pfet_01v8_lvt L 2 | tt | 0.978 | 0.978 | -0.0 | 0.954 | -23.6 | 1.626 |
| | ss | 1.055 | 1.055 | -0.1 | 1.052 | -3.3 | 1.172 |
| | ff | 0.904 | 0.904 | +0.1 | 0.851 | -52.5 | 2.090 |
| | sf | 1.110 | 1.109 | -0.1 | 1.113 | +3.5 | 0.935 |
| | fs | 0.853 | 0.853 | +0.2 | 0.777 | -76.3 | 2.447 |
| nfet_01v8 L 2 | tt | 0.779 | 0.776 | -3.3 | 0.792 | +12.3 | no real root |
| | ss | 0.796 | 0.793 | -3.1 | 0.804 | +8.3 | no real root |
| | ff | 0.763 | 0.760 | -3.2 | 0.774 | +11.4 | no real root |
| | sf | 0.748 | 0.745 | -3.1 | 0.756 | +7.4 | no real root |
| | fs | 0.811 | 0.808 | -3.2 | 0.823 | +12.0 | no real root |

- The stationary point lies within 3.8 mV of ngspice for every solved starver, length and corner, against
  the 20 mV the architecture asks for.
- Over the same 75 solved cases the printed equation misses ngspice by -85 to +51 mV when e is the charge.
  Read with Euler's number it has no real root in 31 cases and misses by -174 mV to +1.77 V in the rest.
- For the pure exponential of equation (1), the charge reading sits (alpha_mu - 1) n kT/q above the
  stationary point, which is finding R5 of the design review. Fitted through moderate inversion, alpha_mu
  comes out near 1, and the sign of that gap follows it.
- Biased at the printed root with e read as the charge, the drawn starvers read T_A1 -0.44 to +10.58 K
  off (PMOS) and -3.51 to -1.93 K off (NMOS) over the corners, against +0.00 to +0.07 K and +1.50 to
  +1.61 K at the stationary point.
- pfet_01v8 has no flat point between 0.3 and 1.3 V at any length but 0.15 um, so it is no candidate.

## Choice of starvers

`embers compare` evaluates each starver on its ngspice sweep at the stationary point of each corner. The
bow is I/T at 50 °C against the mean of its ends. The ratio sensitivity is the change of the 80/20 ratio
of I/T per mV of bias. T_A1 is equation (5) for T0 = 25 °C and T1 = 60 °C with A proportional to I.

| starver | L um | flat at tt, V | over the corners, V | worst bow % | worst ratio %/mV | worst T_A1 K |
|---|---|---|---|---|---|---|
| pfet_01v8_lvt | 0.35 | 0.815 | 0.660 to 0.977 | +0.102 | -0.064 | +0.19 |
| pfet_01v8_lvt | 0.5 | 0.867 | 0.724 to 1.017 | +0.178 | -0.073 | +0.36 |
| pfet_01v8_lvt | 1 | 0.960 | 0.831 to 1.095 | +0.047 | -0.069 | +0.17 |
| pfet_01v8_lvt | 2 | 0.978 | 0.853 to 1.109 | +0.016 | -0.070 | +0.07 |
| pfet_01v8_lvt | 4 | 0.977 | 0.858 to 1.102 | -0.041 | -0.071 | -0.08 |
| nfet_01v8 | 1 | 0.785 | 0.749 to 0.820 | +0.561 | -0.184 | +2.02 |
| nfet_01v8 | 2 | 0.776 | 0.745 to 0.808 | +0.350 | -0.173 | +1.61 |
| nfet_01v8 | 4 | 0.742 | 0.709 to 0.774 | +0.502 | -0.176 | +1.67 |
| nfet_01v8_lvt | 2 | 0.645 | 0.614 to 0.676 | +0.530 | -0.185 | +1.91 |

Embers takes the least worst T_A1 of each polarity, pfet_01v8_lvt at L 2 um and nfet_01v8 at L 2 um. The
whole table, every length included, is in `embers compare`. As a device, the PMOS starver is twenty times
straighter than the best NMOS one and 2.5 times less sensitive to its bias.

## The auxiliary ring at the solved biases

`embers characterise ring` runs the built `ember_ring_aux` from an ideal 1.8 V source at each corner, first
at that corner's solved biases and then at the ring's own flat point along the code line. Each run counts
20 periods after the fifth. The schematic view is the xschem netlist. The extracted view is the netlist
that `signoff run` extracts with Magic, with parasitic capacitance and no wire resistance. The records are
in `design/aux_ring/schematic.csv` and `design/aux_ring/extracted.csv`.

| corner | V_BIASP, V_BIASN solved | A/T ratio there, % | T_A1 there, K | ring's flat point along the code, mV | bow there, % | T_A1 there, K | MHz, uA at 20 °C there |
|---|---|---|---|---|---|---|---|
| tt | 0.822, 0.776 | -6.21 / -6.68 | -12.5 / -13.0 | -42 / -50 | +0.10 / +0.45 | +0.21 / +0.76 | 11.8, 4.6 |
| ss | 0.745, 0.793 | -7.38 / -7.50 | -15.0 / -14.7 | -52 / -57 | +0.10 / +0.50 | +0.19 / +0.85 | 11.5, 3.6 |
| ff | 0.896, 0.760 | -4.96 / -5.91 | -9.8 / -11.4 | -31 / -41 | +0.16 / +0.46 | +0.33 / +0.80 | 12.3, 6.2 |
| sf | 0.691, 0.745 | -7.01 / -7.80 | -14.1 / -15.3 | -48 / -59 | +0.19 / +0.51 | +0.32 / +0.87 | 13.3, 4.2 |
| fs | 0.947, 0.808 | -5.13 / -5.15 | -10.2 / -9.9 | -36 / -39 | +0.12 / +0.44 | +0.25 / +0.75 | 10.6, 5.8 |

Each pair is schematic / extracted, and the last column is the extracted ring.

- At the biases that make each starver flat on its own, the ring falls 5 to 8 % short of proportional
  over 20 to 80 °C and T_A1 reads 10 to 15 K low. The device's flat point is not the ring's.
- The ring's own flat point lies 31 to 59 mV further along the code, towards less current, at every corner.
  The bias DAC must reach it. Over the five corners the extracted ring's flat V_BIASP spans 0.750 to
  0.986 V, 236 mV before mismatch.
- At its own flat point the schematic ring bows +0.10 to +0.19 % and reads T_A1 0.19 to 0.33 K high. The
  extracted ring bows +0.44 to +0.51 % and reads 0.75 to 0.87 K high, where the PMOS starver alone reads
  0.00 to 0.07 K. The error budget allows 0.5 °C at 80 °C for the PTAT quantity's departure, so the
  extracted ring misses that line as it stands.
- Extraction slows the ring by 16 to 20 % and moves its flat point 3 to 12 mV further along the code.

We have not yet separated the causes. Exploratory waveforms of the provisional ring at tt, not kept in the
tree, showed each rising output first jump to about 0.5 V as it shares charge with the starver's drain
node, and the next stage trip near 0.95 V. Only that part of each edge is starved, and where it starts and
ends can move with temperature. The calibration study takes A(T, code) from these rings, not from the device
sweeps.

## The split between the starvers

`embers characterise split` netlists five variants of the `ember_ring_aux` schematic through xschem and runs
them at all five corners, 20 to 80 °C. Four keep the drawn PMOS starver and widen or narrow the NMOS starver
so that it carries 8, 4, 2 or 1 times the PMOS current at their flat biases. The fifth widens the PMOS
starver fourfold and narrows the NMOS one so that the NMOS starver carries a quarter of the PMOS current.
Each runs at its corner's solved biases and again at its own flat point along the code line, where A/T at
80 °C equals A/T at 20 °C. The records are in `design/aux_ring/split.csv`, and each range below runs over
the five corners.

| ring | NMOS current over PMOS | T_A1 at the solved biases, K | ring's flat point along the code, mV | bow there, % | T_A1 there, K | no flat point at |
|---|---|---|---|---|---|---|
| pmos_led_8 | 8 | -21.2 to -15.7 | -104 to -117 | +0.32 to +0.69 | +0.52 to +1.24 | |
| pmos_led_4 | 4 | -21.3 to -15.9 | -78 to -93 | +0.43 to +0.78 | +0.65 to +1.31 | |
| pmos_led_2 | 2 | -17.8 to -13.5 | -49 to -68 | +0.49 to +0.55 | +0.83 to +0.92 | |
| balanced | 1 | -19.2 to -16.0 | -68 to -90 | +0.69 to +0.71 | +1.24 to +1.25 | ff, fs |
| nmos_led_4 | 1/4 | -41.5 to -11.8 | -43 to -144 | +0.92 to +4.59 | +1.70 to +8.17 | fs |

A negative offset along the code raises V_BIASP and lowers V_BIASN by that many mV, so both starvers
conduct less. Where a ring has no flat point, its A/T ratio did not cross zero between +150 and -300 mV, or
the ring stopped.

- We confirm the architecture's direction. The NMOS-led ring reads T_A1 up to 8.2 K off at its flat point
  and has none at fs. The balanced ring has none at ff and fs.
- Among the PMOS-led splits, 2 gives the least worst T_A1 at the ring's own flat point, 0.92 K, and the
  least spread over the corners. It also sits nearest the device's flat point along the code. We draw 2.
- The drawn ring splits its NMOS starver into two fingers of 0.72 um where the candidate had one of
  1.44 um, and reads T_A1 0.19 to 0.33 K high at its flat point where the candidate read 0.83 to 0.92 K.
  The finger count therefore matters as much as the split, and we have not yet studied it.
- At tt alone the three PMOS-led splits lay within 0.12 K of each other, and an earlier run at tt only had
  led us to 4. The five corners overturned that choice.
- The split candidates draw the NMOS starver with one finger up to 4 um, where the drawn ring has two.

## Sizes written by Embers

`embers size` wrote the landed ring's auxiliary starvers and their tt biases from the committed sweeps alone,
by the rule below. `design/matching/landed_sizing.toml` keeps those sizes, and a test holds them to the rule.
The matching search has since replaced them in `design/sizing.toml`.

- The PMOS starver carries 2 uA at its flat bias, tt and 50 °C, at |V_DS| 0.9 V. In the `ring_freq` bench
  (`signoff sim`, extracted, the tt biases at every corner) the ring then draws 4.1 to 11.5 uA at 13 to 23 MHz over its three
  corners at 20 and 80 °C, within the 20 uA target.
- The NMOS starver carries twice the PMOS current at its own flat bias, from the split above, and is drawn
  with an even number of fingers so that VSS lies on both cell edges.
- V_BIASP is 1.8 V less the PMOS stationary point at tt, and V_BIASN the NMOS one.

| device | model | W um | L um | fingers |
|---|---|---|---|---|
| starver_p | pfet_01v8_lvt | 0.51 | 2 | 1 |
| starver_n | nfet_01v8 | 1.44 | 2 | 2 |

| bias | V |
|---|---|
| V_BIASP | 0.822 |
| V_BIASN | 0.776 |

The inverters of the auxiliary stage and the main ring keep the architecture's provisional sizes. The
rebuilt `ember_ring_aux` takes 528 um² and is clean in DRC, LVS and extraction in `signoff run`.

## Slips for the planted starver fault

Finding R8 of the design review asks for a starver slip that the calibration cannot absorb, shown first to
move T_A1 by more than 1.5 K. `embers characterise slips` runs the drawn ring and three slips of it at tt,
at the drawn biases and at each ring's own flat point. The records are in `design/aux_ring/slips.csv`, and
the same command prints the model's figures.

- pmos_short draws the PMOS starver at 0.35 um, the shortest pfet_01v8_lvt the kit models. The 0.15 um
  of the review does not exist for this flavour.
- nmos_tenth draws the NMOS starver at a tenth of its width, 0.14 um, which Embers raises to its least
  drawn width, 0.42 um, in one finger.
- nmos_tenfold draws it ten times as wide.

| slip | device flat V_BIASP, V | ring's flat V_BIASP, V | T_A1 move at the drawn biases, model, K | the same by ngspice, K | T_A1 move at the ring's own flat point by ngspice, K |
|---|---|---|---|---|---|
| drawn | 0.822 | 0.864 | 0 (T_A1 -0.03) | 0 (T_A1 -12.48) | 0 (T_A1 +0.21) |
| pmos_short | 0.985 | 0.886 | -2.79 | -6.16 | +1.21 |
| nmos_tenth | 0.822 | 0.958 | +0.09 | -11.50 | +4.23 |
| nmos_tenfold | 0.822 | 0.947 | -0.09 | -7.01 | +0.46 |

- At the drawn biases every slip moves T_A1 by more than 1.5 K in ngspice, ten times the width included,
  because the NMOS starver carries a third of the period. The model sees only the short PMOS starver,
  because it cannot see the NMOS starver's bow nor the unstarved part of each edge.
- Where a trim finds the ring's own flat point again, only the narrow NMOS starver still moves T_A1 by more
  than 1.5 K. The short PMOS starver moves the device's flat point by 163 mV but the ring's by 22 mV, and
  moves T_A1 by 1.2 K. Ten times the width is absorbed, as R8 expects.

The planted fault should therefore be the narrow NMOS starver, 0.42 um in one finger. It comes with the
calibration bench, which searches the full code range.

## What stays open

- At its own flat point the extracted ring reads T_A1 0.75 to 0.87 K high over the five corners, against
  the 0.5 °C the error budget allows at 80 °C for the PTAT quantity. `cal_error` stays pending with this
  figure, and the calibration study works from these rings.
- The fitted model places the flat point and its sensitivity but not the bow. For nfet_01v8 at L 2 um it
  gives a bow of +0.04 to +0.06 % where the sweeps show +0.27 to +0.35 %, and T_A1 0.08 to 0.13 K where
  they show 1.50 to 1.61 K (`embers compare`, the table of the drawn starvers). Every bow and T_A1 in this
  note therefore comes from ngspice.
- No mismatch sample has been run, and the NMOS starver's finger count has not been searched.
- The extracted ring carries no wire resistance.
- The inverters of the auxiliary stage still have the architecture's provisional sizes, and the NAND2
  enable stage is not starved. Both add to the unstarved part of each edge.
