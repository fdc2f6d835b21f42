# First look at the two rings

We built `ember_ring_main` and `ember_ring_aux` from the provisional sizes in `design/sizing.toml`, the
architecture's starting point, and measured them with the `ring_freq` bench. These figures describe that
starting point. The main ring's sizes come from the ring search and the auxiliary ring's from the bias
solution, so none of them is a design result yet. Embers has since sized the auxiliary starvers and their
biases, and `doc/aux_bias.md` reports the sized ring. The ring search has sized the main ring, and
`doc/main_ring.md` reports it. The auxiliary figures below are for the provisional
starvers and biases in the table.

## The rings

Both rings have 15 stages. Stage 0 is a NAND2 that EN opens, and stages 1 to 14 are the four-transistor
starved cell of figure 1(b) of the self-calibrated delay-line sensor paper. Every ring node T[0] to T[14]
is a port.

| device | main ring | auxiliary ring |
|---|---|---|
| inverter pair | nfet_01v8_lvt 0.42/0.35, pfet_01v8_lvt 0.84/0.35 | the same |
| PMOS starver | pfet_01v8_lvt 0.84/0.35, gate on VSS | pfet_01v8_lvt 1/2, gate on VBP |
| NMOS starver | nfet_01v8_lvt 0.42/0.35, gate on VREG | nfet_01v8 8/1 in two fingers, gate on VBN |
| NAND2 enable stage | nfet_01v8_lvt 0.84/0.35, pfet_01v8_lvt 0.84/0.35 | the same |

Sizes are W/L in um. At the bench's biases the auxiliary NMOS starver carries about twelve times the PMOS starver's current
(45.9 against 3.7 uA at 0.9 V across each, tt, 27 °C, in a DC run of the two devices alone), so that the
PMOS starver sets most of the auxiliary period.

The layouts are 155.4 um² for the main ring and 448.0 um² for the auxiliary ring, as signoff's LVS
measured them. Magic extracts 35.2 fF of wiring capacitance in the main ring and 74.6 fF in the
auxiliary ring.

## The bench

`benches/ring_freq/ring_freq.sp` feeds each ring from its own ideal 1.8 V source, because the LDO does not
exist yet. It starts one ring at a time with EN and counts 40 periods of the main ring after the tenth, and
20 periods of the auxiliary ring after the fifth. The auxiliary ring runs with VBP at 0.82 V and VBN at
0.79 V, the flat points of the architecture's device sweeps at tt (V_SG 0.98 V and V_GS 0.79 V). The
bench reports frequency and the mean supply current over the counted periods.

Signoff runs it at each corner's process at 20 and 80 °C. The supply is always 1.8 V, so the corner's VIN
plays no part.

## Results

The extracted figures come from the whole `signoff run signoff/ember_monitor.toml` of `make`, on the
netlist with wiring capacitance (parasitics "c"). The schematic figures come from
`make -C benches/ring_freq schematic`. Both runs were made on 2026-12-24 on the tree that added this note,
and `benches/ring_freq/summary.py` printed the table from their `spec/values.csv` files.

| ring | corner | netlist | MHz at 20 °C | MHz at 80 °C | kHz/°C | f80/f20 | uA at 20 °C | uA at 80 °C |
|---|---|---|---|---|---|---|---|---|
| main | tt | extracted | 281.5 | 249.6 | -531 | 0.887 | 47.0 | 44.2 |
| main | tt | schematic | 331.7 | 293.5 | -636 | 0.885 | 44.0 | 41.9 |
| main | ss_cold | extracted | 233.6 | 208.5 | -418 | 0.893 | 37.3 | 34.9 |
| main | ss_cold | schematic | 281.3 | 250.3 | -518 | 0.890 | 35.4 | 33.3 |
| main | ff_hot | extracted | 330.5 | 292.1 | -640 | 0.884 | 58.2 | 56.6 |
| main | ff_hot | schematic | 381.1 | 336.9 | -735 | 0.884 | 54.2 | 53.3 |
| aux | tt | extracted | 49.4 | 54.1 | 78 | 1.095 | 14.2 | 17.1 |
| aux | tt | schematic | 63.9 | 69.1 | 86 | 1.081 | 15.0 | 18.1 |
| aux | ss_cold | extracted | 37.5 | 43.3 | 96 | 1.154 | 9.7 | 12.1 |
| aux | ss_cold | schematic | 49.4 | 56.3 | 115 | 1.140 | 10.3 | 12.9 |
| aux | ff_hot | extracted | 61.7 | 65.4 | 61 | 1.059 | 20.0 | 24.4 |
| aux | ff_hot | schematic | 78.4 | 82.0 | 59 | 1.045 | 21.0 | 25.5 |

kHz/°C is the chord from 20 to 80 °C. A frequency proportional to absolute temperature would give
f80/f20 = 1.205.

## What we read from it

- The main ring is CTAT as intended, with a TC near -0.2 %/°C at every corner, which matches the
  architecture's low-Vt ring. It draws 35 to 58 uA, two to three times the 20 uA target, so the stretch
  rows `ring_main_current` and `ring_main_freq` miss.
- Extraction slows the main ring by 13 to 17 % and the auxiliary ring by 20 to 24 %, and raises the
  current slightly. The auxiliary stage is larger, so its wiring adds more capacitance.
- The auxiliary ring rises with temperature but well short of proportional, 1.06 to 1.15 against 1.205.
  We have not yet found why. The biases may sit away from the ring's own flat point, and the NAND2 stage
  and the inverter pair add delay that does not scale with the starvers' current. The bias solution and
  the split between the two starvers will separate these.
- The auxiliary ring draws 24.4 uA at ff_hot and 80 °C, over the 20 uA stretch row.

## Hand checks

The current and frequency agree through I = N C VREG f. At tt and 20 °C the main ring's 47.0 uA at
281.5 MHz gives C of 6.2 fF a stage after extraction and 4.9 fF on the schematic, close to the 4 fF the
architecture assumes. Extraction adds 1.3 fF a stage, less than the 2.3 fF a node of wiring that Magic
reports (35.2 fF over 15 nodes). We have not split that wiring between the switching nodes and the
rails. The auxiliary ring gives 10.6 fF a stage, more than the main ring, which its larger starvers
explain in part.

The kHz/°C column is the chord. At tt on the extracted main ring, (249.6 - 281.5) MHz over 60 °C is
-532 kHz/°C against the -531 printed, the difference being rounding of the frequencies.
