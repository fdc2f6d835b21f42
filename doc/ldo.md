# The capless LDO

`ember_ldo` takes VIN from 3.0 to 3.6 V and gives the sensor 1.8 V on VREG, with no capacitor outside the
macro. VREG holds its window for a steady VIN. The loop does not attenuate VIN steps or ripple near or
above its unity gain, so a VIN step within the range takes VREG outside the window until the loop
recovers, and VIN must be steady during a conversion.

The LDO is drawn in xschem from pfet_g5v0d10v5 and nfet_g5v0d10v5 devices, sky130_fd_pr__pnp_05v5
bipolars, high-resistance poly, MIM capacitors and nfet_01v8 decoupling. This note records the circuit,
how Embers sizes it, and what the schematic does at the three corners of the specification. The layout,
its extraction and the halved pass-device fault come later, so every figure here is of the schematic.

Every figure comes from one of these runs, made on 2026-12-25 with ngspice 45 and the sky130A models under
`$PDK_ROOT`, one ngspice thread a run.

| run | gives |
|---|---|
| `embers ldo` | Embers' sizes, poles and zeros and the quiescent budget |
| `signoff sim signoff/ember_monitor.toml BENCH --schematic` for each LDO bench | the figures at tt, ss_cold and ff_hot |
| the same for `ldo_dc` with `--samples 30` | the mismatch spread |
| `tests/test_ldo.py` | Embers against ngspice at one point each |

## The circuit

| port | direction | |
|---|---|---|
| VIN | supply | 3.0 to 3.6 V |
| VREG | output | 1.8 V, 0 to 50 uA |
| VSS | ground | |

- **Reference.** A bandgap core of two pnp branches at 24 to 1, held at equal currents by a cascoded PMOS
  mirror and a pair of nfet_g5v0d10v5 devices whose gates are joined. A native cascode keeps the two
  drains apart. A third branch mirrors the PTAT current through the output resistors into a third pnp and
  gives VREF at about 1.21 V. The output resistors mix res_xhigh_po and res_high_po, whose temperature
  coefficients differ, so that their share sets VREF's curvature and their total its slope. A fourth
  branch biases the amplifier. Each branch runs at about 100 nA.
- **Start-up.** A pfet from VIN injects current into the core while the mirror's gate sits at VIN. A
  pfet gated by the mirror pulls the start node high once the core runs, against a native nfet that
  pulls it low at 0 V of gate drive. From a discharged start, the start node also holds the pass gate at
  VIN until the reference runs. Without that hold the pass device followed a 1 us VIN ramp, and VREG rose
  to 3.6 V at ff and 125 °C. A restart after a short VIN interruption overshoots further than a first
  start, because the reference's emitters have not discharged, the native nfet stays off and the start
  node does not then hold the pass gate. The start-up draws no static current.
- **Error amplifier.** An NMOS pair of W 20, L 8 um with a PMOS mirror load. Its tail holds a fixed 40 nA
  and an adaptive part: a copy of the pass device at 5 % of its W/L feeds a diode whose mirror adds to the
  tail, so the loop speeds up under load.
- **Gate buffer.** A PMOS source follower from the amplifier's output drives the pass gate, and a mirror
  of the reference biases it at 50 nA.
- **Pass device.** One pfet_g5v0d10v5 of W 4, L 0.5 um.
- **Divider and bleeder.** Two res_xhigh_po resistors of 2.96 and 6.05 Mohm draw 200 nA at 1.8 V. A
  bleeder mirrored from the reference adds 300 nA of standby current, which keeps the pass device's
  transconductance at no load near 9 uS.
- **Compensation.** A 3.7 pF Miller MIM from VREG to the amplifier's output. A 0.76 pF MIM across the top
  divider resistor matches the divider's ratio to the input gate's capacitance, so that the feedback has
  no pole of its own at the tap. Nine nfet_01v8 gates of 20 by 20 um give 30.2 pF on VREG.

The schematic `xschem/ember_ldo.sch` is typed out by `xschem/ember_ldo.py` from its placement table, and
a test holds the two together. Every size comes from `design/sizing.toml` through `build/sizing.tcl`. The
cell has no ideal element and no multiplier on a subcircuit of ours. The kit's pnp takes m = 24 and the
decoupling transistor m = 9.

## How Embers sizes it

`embers characterise ldo` sweeps the devices at tt, ss at 20 °C, ff at 80 °C and tt at 20 and 80 °C into
`design/ldo/devices.csv`. It takes the pass and follower pfets and the input nfet against gate drive, the
pnp's VBE from 1 nA to 2 uA, and both poly resistors at two lengths. `embers size` then writes the LDO's
computed sizes into `design/sizing.toml` and carries the others over.

| part | rule |
|---|---|
| PTAT resistor | the pnp pair's VBE difference at 100 nA and 24 to 1 |
| output resistors | a chord slope of zero from 20 to 80 °C at tt, keeping the share of the two kinds |
| divider | 200 nA at 1.8 V, tapped at Embers' VREF at tt |
| pass device | 62.5 uA, the 50 uA load with a 25 % margin, at VIN 3.0 V, ss, 20 °C, at the drive the buffer reaches |
| adaptive copy | 5 % of the pass device's W/L, at the kit's least width and a longer L |
| tail and bleeder | mirrors of a reference branch for 40 nA and 300 nA |
| Miller capacitor | the no-load unity-gain frequency at half the split output pole |
| divider capacitor | the divider's ratio times 0.8 of the input gate's oxide capacitance |
| decoupling | nine 20 by 20 um nfet_01v8 gates for 30 pF |

The buffer reaches a gate of 1.388 V at ss, 20 °C and 50 uA. That is the amplifier's tail four thermal
voltages up, plus the follower's source-gate drop, so the drive at VIN 3.0 V is 1.612 V. One um of the
pass device carries 16.0 uA there, which asks for W 4 um and gives 64.0 uA. The halved device carries
about 32 uA, 64 % of the load, which the pass-device fault will need.

The equations place the output resistors within 20 ppm/K of a flat VREG. `embers characterise
ldo-reference` then runs ngspice at tt on the xschem netlist, one temperature a run from 20 to 80 °C, and
takes Newton steps on both lengths until VREG's chord slope is under 0.25 ppm/K and its curvature under
0.01 ppm/K². `design/ldo/reference.csv` holds every run, and the lengths of its last run go into the
sizes. The trim chose on tt only, so the slope at the other corners is judged on corners it left out.
Early runs swept temperature in one `dc temp` analysis, which does not reach every temperature term of the
kit's models and read a curvature of 0.11 ppm/K² as zero. The trim now runs each temperature on its own,
with ngspice's HSPICE compatibility as signoff sets it.

## Figures at the corners

| figure | bench | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| VREG at no load, V | ldo_dc | 1.7957 | 1.7873 | 1.8052 | 1.746 to 1.854 |
| VREG at 50 uA, V | ldo_dc | 1.7973 | 1.7879 | 1.8062 | 1.746 to 1.854 |
| quiescent current, worst VIN, uA | ldo_iq | 1.161 | 1.026 | 1.517 | 2.0 |
| phase margin at no load, deg | ldo_ac | 64.1 | 66.7 | 59.8 | 45, stretch |
| phase margin at 50 uA, deg | ldo_ac | 60.9 | 66.5 | 59.1 | 45, stretch |
| unity gain at no load, kHz | ldo_ac | 18.4 | 15.3 | 23.8 | |
| unity gain at 50 uA, kHz | ldo_ac | 278 | 240 | 280 | |
| droop, 0 to 50 uA, mV | ldo_step | 469 | 488 | 474 | 54, stretch |
| settling to 1 mV, us | ldo_step | 3.35 | 7.76 | 7.27 | |
| VREG, 3.0 to 3.6 V, no load, mV | ldo_line | 0.47 | 0.51 | 0.43 | |
| VREG, 3.0 to 3.6 V, 50 uA, mV | ldo_line | 1.09 | 1.80 | 0.72 | |
| VREG after a 1 us ramp from 0 V, V | ldo_start | 1.7957 | 1.7873 | 1.8052 | |
| overshoot after a 1 us ramp from 0 V, mV | ldo_start | 0 | 0.2 | 200 | |
| overshoot after a 1 ms ramp from 0 V, mV | ldo_start | 27.4 | 30.4 | 22.5 | |

The VREG rows of `ldo_dc` come from the same bench at each corner's own temperature and VIN
(`--samples 0 --corner C --at temp=T --at vdd=V --at iload=0,50u`), because its specification rows run
only at the mismatch samples and at -40 and 125 °C.

- VREG stays within the window at -40 and 125 °C at every corner, VIN and load, from 1.7877 to 1.8118 V
  (stretch row `ldo_vout_wide`).
- The reference started at every corner on both ramps, with VREF within 6 mV of its operating point. A
  deck of our own at nominal passives also started it at tt, ss, ff, sf and fs at -40, 27 and 125 °C on
  both ramps from 0 V, with VREG peaking at 2.12 V after the 1 us ramp at ff and 125 °C.
- The quiescent current misses the 1 uA goal at every corner.
- The droop is about the gate swing the pass device needs between no load and 50 uA, because the Miller
  capacitor carries VREG's drop straight to the follower. The 54 mV stretch row is out of reach for a pass
  device sized with a 25 % margin. A larger device would swing less, but the halved device would then
  still carry the load and the pass-device fault would go unseen.
- The 1 us ramp from 0 V still overshoots by 200 mV at ff_hot, to about 2.0 V on the sensor's 1.8 V
  devices.

### Mismatch

Thirty mismatch samples of `ldo_dc` at tt give VREG a sigma of 17.4 mV about a mean of 1.7976 V at VIN
3.3 V and no load. The three-sigma band runs from 1.7453 to 1.8499 V, and its low end is 0.7 mV below the
window. The specification's ten samples all hold, from 1.7667 to 1.8149 V. These draws chose nothing. The
reference's mirror, pair and pnp ratio were chosen on 24 draws of our own seeds 101 to 124, which are not
quoted here. The spread comes mostly from the mirror that carries the PTAT current into the output
resistors, and from the core pair's offset, which the output resistors multiply.

## Embers against ngspice

| figure | point | Embers | ngspice | test holds |
|---|---|---|---|---|
| quiescent current | tt, 27 °C, 3.3 V | 1.092 uA | 1.156 uA | within 20 % |
| VREF | tt, 27 °C, 3.3 V | 1.2087 V | 1.2083 V | within 5 mV |
| output pole, gate held | tt, no load | 1.74 kHz | 1.77 kHz | within a factor 1.5 |
| unity gain, double injection | tt, no load | 18.4 kHz | 18.4 kHz | within a factor 1.5 |
| pass current at 1.612 V of drive | ss, 20 °C, VDS 1.2 V | 64.0 uA | 66.6 uA | within 10 % |

The ngspice side of each comes from `tests/test_ldo.py` on the xschem netlist. At 50 uA Embers
gives 492 kHz of unity gain and 52° of margin, against 278 kHz and 61° in `ldo_ac`. Its transconductance
of the input pair at 1.3 uA a side is too high by that factor, which no test holds yet.

The output pole is the open-loop pole at VREG with the pass gate and the amplifier's output held at
their operating point. It moves from 1.74 kHz at no load to 40 kHz at 50 uA. The split pole of the closed
loop, the pass device's transconductance over VREG's capacitance, moves from 40 to 744 kHz.

### Quiescent budget

| part | Embers, nA | architecture's allocation, nA |
|---|---|---|
| reference, three branches | 300 | 400 |
| cascode bias | 50 | 100, with start-up |
| amplifier, its bias branch, tail and adaptive copy | 192 | 500 |
| follower | 50 | |
| bleeder | 300 | 300, with the divider |
| divider | 200 | |
| total at tt | 1092 | 2000 |

ngspice reads 1.156 uA at tt. The 1.517 uA at ff_hot is the budget's leakage share and the res_low
corner's larger currents. The bleeder and divider together take more than the architecture allowed, and
the amplifier less.

## Settle time and energy

t_s is the settling of `ldo_step` to 1 mV, 3.3 to 7.8 us. Through the architecture's energy equation,
without the counter, latch and short-circuit charges, with the main ring's extracted current at 20 °C from
`doc/ring_first_look.md` and a window of 5000 codes of that ring:

| corner | VIN, V | ring current, uA | t_s, us | T_w, us | energy, nJ |
|---|---|---|---|---|---|
| tt | 3.3 | 47.0 | 3.35 | 0.59 | 0.63 |
| ss_cold | 3.0 | 37.3 | 7.76 | 0.71 | 0.98 |
| ff_hot | 3.6 | 58.2 | 7.27 | 0.50 | 1.67 |

The provisional main ring of that note misses the 1 nJ row at ff_hot, and at 58.2 uA it also draws more
than the LDO's 50 uA. At the ring search's first target of 20 uA, with the same t_s and T_w, the worst
corner gives 0.60 nJ. The ring search has since replaced that ring, and `doc/main_ring.md` gives the
chosen ring's energy at each corner with these t_s and I_q, 0.73 nJ at most after extraction.

## Figures for the calibration

The calibration method's bounds come from `embers matched-calibration-study` (the bounds table in
`doc/calibration_study.md`).

| figure | tt | ss_cold | ff_hot | bound | run |
|---|---|---|---|---|---|
| VREG chord slope, 20 to 80 °C, ppm/K | -0.09 | -24.7 | 21.7 | 2.66 | ldo_temp |
| VREG curvature, ppm/K² | -0.0018 | -0.0109 | 0.0053 | 0.073 | ldo_temp |
| VREG bow from the chord, uV | 33 | 35 | 38 | | ldo_temp |
| VREG change for VIN 3.0 to 3.6 V at 50 uA, mV | 1.09 | 1.80 | 0.72 | 0.61 | ldo_line |
| VREG noise averaged over T_cal = 5.51 ms, uV rms | 330 | 322 | 315 | | ldo_noise |
| VREG noise averaged over T_w = 1 us, uV rms | 586 | 561 | 623 | | ldo_noise |

- The curvature holds at every corner. The slope holds at tt, where the trim chose it, and misses at
  ss_cold and ff_hot by nine times the bound. The untrimmed bandgap's VBE moves with process, as the
  architecture expected.
- The bias taps divide VREG, so a VIN step moves the bias by the same fraction as VREG. At no load VREG
  moves 0.43 to 0.51 mV and meets the 0.61 mV bound. With the ring's load it moves up to 1.80 mV, because
  at VIN 3.0 V the pass device runs near the drive limit it was sized at and the loop gain falls.
- The slope of `ldo_line` sets the datasheet's VIN limits during a calibration step. At its worst,
  1674 ppm/V at ss_cold with 50 uA, the 3 ppm band of VREG within one step allows 1.8 mV of VIN, and the
  95 ppm ramp allows 57 mV of ramp.
- The noise is the kit's flicker noise of the pnp core, whose noise the output resistors multiply. The
  noise band runs from 0.1 Hz to 100 MHz. The bench's operating point comes from a transient of 1 s at
  reltol 1e-8, because the noise follows the core's operating point closely. From the 1 ms transient at
  the default tolerances that it used before, it read 2968, 2175 and 1267 uV over T_cal, several times too
  high.
- The fourth part of `doc/calibration_study.md` carries this noise through the calibration engine by
  group, and from it states the whole LDO's requirement, 29.2 uV over a T_cal mean from 1.67 mHz.
- The kit's poly resistors carry no thermal noise in ngspice, so the figures leave out the divider and
  the reference resistors. By hand, the divider's 1.99 Mohm at the tap gives 270 nV/√Hz at VREG inside the
  loop, about 2.6 uV over T_cal and 50 uV over 1 us, small beside the flicker noise.

## Open items

- The mismatch band's low end, 0.7 mV outside the window over 30 samples.
- The slope at ss_cold and ff_hot, the loaded line regulation, and the calibration noise, against the
  calibration method's bounds.
- The droop, the 1 uA goal, and the main ring's current against the LDO's load and the energy row.
- The compensation and decoupling take about 2200 um² of MIM and 3600 um² of MOS gate, and the
  reference's mirror alone 5100 um² of gate. The area table allows 4000 um² for the LDO's core and
  1000 um² for compensation, so the layout must stack the MIM over the core.
- Layout, extraction, LVS and the halved pass-device fault.
