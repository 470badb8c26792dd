# Multiplier

The multiplier is the odd AC/DC charge pump of the UHF transponder supply (the source paper "A Novel Power Supply Solution of a Passive RFID Transponder", section 2.1), seven diodes long, every diode a stacked pair of diode-connected sky130_fd_pr__nfet_03v3_nvt devices. `rf` drives the first diode (xd1a and xd1b) directly, and that diode is a peak detector into `n1`, which xc1 holds against `vss`. From there the nodes alternate: `n2`, `n4` and `n6` couple to `rf` through xc2, xc4 and xc6, `n3` and `n5` hold against `vss` through xc3 and xc5, and the last diode (xd7a and xd7b) charges `vstore`, which the storage capacitor holds. Each diode adds Vi - Vd, so the chain follows Vn = n(Vi - Vd) with n = 7. The block contains no storage. The 20 pF storage capacitor on `vstore` is part of the testbench, as are the L-match and the load.

The count is odd because the chain starts on `rf` and ends on a node held against `vss`. An earlier cut put a clamp stage on `vss` in front of the chain, which made every count even (see the failure note on the stage count's parity). `rf` has no dc path inside the block. The antenna and its board coil must return `rf` to ground, because the first diode's average current flows out of `rf`.

The limiter on `vstore` is described in the limiter note.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| multiplier | rf | in | carrier from the L-match, into the first diode's anode and the coupling capacitors |
| multiplier | vstore | out | multiplied output into the external storage |
| multiplier | vss | supply | ground and body of every diode |

## Devices

| Device | Size | Reason |
|---|---|---|
| diodes xd1a to xd7b | nfet_03v3_nvt w=4 l=0.9, seven stacked pairs, both gates on the anode | in reverse the lower device has zero gate drive and the upper one sees its gate below its source by the lower one's drop, which cuts the reverse current from storage at ff and 70 C to a third of a single device's, set by one pair whatever the count; w=8 pairs carry about twice the reverse current and give less output there |
| holding and coupling capacitors xc1 to xc6 | cap_mim_m3_1 16 um x 16 um, about 0.5 pF | about 10 mV ripple a stage at 3.5 uA; all alike |

## Stage count

The law of the chain comes from ngspice sweeps of the odd chain alone, run by `make fit` (`python3 -m carvest.fit`). Each odd n from 3 to 9 is n stacked pairs with the committed device sizes, driven on `rf` by an ideal 900 MHz sine of amplitude Vi, with 20 pF on the output and a current load of 0.5 uA or 3.5 uA and no limiter. Every run lasts 400 carrier cycles from a preset of the output and stage nodes. The settled output is the preset where the mean net current into storage over the last 100 cycles crosses zero, bracketed by presets under 0.15 V apart. The law's Vd is then fitted by least squares at the known n. The free slope dVn/dVi, which a fit of n alone would return, is printed beside it.

| n | Vn at 0.74 V | Vn at 0.885 V | Vn at 1.03 V | Vd, 0.5 uA | rms, mV | Vd, 3.5 uA | rms, mV | law at 1.03 V, 3.5 uA | free slope, 3.5 uA |
|---|---|---|---|---|---|---|---|---|---|
| 3 | 1.289 | 1.586 | 1.910 | 0.353 | 102 | 0.470 | 108 | 1.68 | 2.09 |
| 5 | 2.027 | 2.513 | 3.031 | 0.380 | 182 | 0.498 | 201 | 2.66 | 3.31 |
| 7 | 2.580 | 3.225 | 3.897 | 0.423 | 291 | 0.529 | 315 | 3.51 | 4.34 |
| 9 | 2.979 | 3.747 | 4.548 | 0.467 | 425 | 0.559 | 449 | 4.24 | 5.21 |

The output columns are at 0.5 uA, tt and 27 C (schematic, `make fit` on commit 4fb5f9b, about 4 minutes of one core). The amplitudes 0.74 V and 1.03 V are those of `rf` at -14 and -10 dBm through the board match, extracted cell at tt with storage held at its settled level and 3.5 uA drawn. The free slope is 0.58 to 0.70 times the count, because Vd grows along the chain with the body effect, and the residual grows with n for the same reason. So the count is read from the netlist and from LVS, never from a free fit.

By the law, n = 5 is the smallest count that clears 1.8 V at 1.03 V and 3.5 uA by its own residual, and `make fit` prints that choice. No count clears the -14 dBm stretch (1.6 V at 0.74 V) by its residual, because one Vd for the whole span is a poor fit at the low end. The count was therefore settled on whole-chain runs of the two candidates. Each schematic was given its own board match tuned at tt by `carvest.lmatch`, and the search of `sense` (`carvest.chain.settle`) was run at -10 dBm at every corner and at -14 dBm at tt, both at 2 uA:

| Schematic | vmult -10 dBm, tt (V) | ss, 0 C (V) | ff, 70 C (V) | vmult -14 dBm, tt (V) | multiplier alone into 400 kohm, ff, 70 C (V) |
|---|---|---|---|---|---|
| n = 5 | 2.653 | 2.631 | 2.450 | 1.753 | 2.226 |
| n = 7 | 2.794 | 3.049 | 2.459 | 1.996 | 2.572 |

These runs were made on the schematics with a scratch script calling the project's search functions, and were not committed. Both counts reach the limiter's knee at ff and 70 C at -10 dBm, which is where the carrier gap starts, and both meet every row. Seven stages keep 0.4 V over the stretch at -14 dBm instead of 0.15 V, which the extracted cell's parasitics would eat into, and 0.35 V more from the multiplier alone at ff and 70 C, so the count is seven. Nine stages would cost another Vd where power is short. `doc/multiplier_fit.png` plots the sweep points and fitted lines.

## L-match

The board is a series coil with its loss resistor R = omega*L/Q (Q = 30) and a shunt capacitor at the multiplier side, both ideal in the benches. It is designed at -10 dBm with 3.5 uA drawn from `vstore` (2 uA load and about 1.5 uA for the regulator), tt and 27 C, by `python3 -m carvest.lmatch NETLIST`. The tuning deck holds the multiplier, the limiter's schematic, a 2 nF hold on storage and the top cell's wire estimates (10 fF on `rf` and 20 fF on `vstore`), so the match suits the chain as it is connected. Each pass settles the storage with the current match, takes Rin and Cin from the fundamental of the `rf` current against the `rf` voltage over the last 100 cycles, and redesigns the match with `carvest.lmatch.design`. Cin includes the 10 fF on `rf`.

| Pass | L (nH) | C (fF) | vstore at 3.5 uA (V) | rf amplitude (V) | Rin (kohm) | Cin (fF) |
|---|---|---|---|---|---|---|
| 1, from the seven-stage schematic's match | 91.06 | 293.5 | 2.084 | 0.822 | 10.97 | 99.8 |
| 2 | 102.47 | 204.6 | 2.788 | 1.038 | 7.92 | 99.1 |
| 3 | 90.23 | 246.1 | 2.789 | 1.032 | 8.15 | 98.8 |
| 4 | 91.25 | 242.5 | 2.790 | 1.032 | 8.13 | 98.9 |

These are the passes of `python3 -m carvest.lmatch build/extracted/multiplier.spice --passes 4` on the extracted cell of commit 96c42ac with `STAGES = 7` (committed as ae328ae). The storage settles at the limiter's knee from the second pass on. The last pass gives L = 91.15 nH, R = 17.18 ohm and C = 242.9 fF, which is the board (`carvest.lmatch.BOARD`) and serves every corner and every bench.

## Layout

`layout/multiplier.py` draws the cell `multiplier` with gdstk, and `make build/gds/multiplier.gds` builds it. The first diode (xd1a and xd1b), xc1, xd2, xc2, and so on to xc6 and xd7 are placed in one row in chain order, so every stage node runs only between its own capacitor and its two diodes. Each capacitor's metal4 top plate extends sideways at its node's height to via stacks beside the neighbouring diodes. The bottom plates of the coupling capacitors xc2, xc4 and xc6 join a metal3 `rf` bus below the row, and those of the holding capacitors xc1, xc3 and xc5 join the `vss` guard ring above it, so no bottom plate loads a stage node. The first diode's anode reaches the same bus through a via stack. Every capacitor is the same 16 um square. The constant `STAGES` in the script is the number of diode pairs, and any odd count is drawn in the same pattern.

The native devices carry the thick-oxide (75/20), LVTN, HVNTM and native-device (81/60) layers as the PDK's generator draws them. Each diode is two 4 um gates in series joined by uncontacted diffusion, with both gates tied to the anode column on local interconnect.

The first diode's drain is `rf`, which swings below `vss` on every negative half cycle, so that junction injects electrons into the substrate (Carvest architecture, section The odd-stage multiplier). They are collected beside the diode. An n-well ring with an n+ tap, strapped to `vss` on metal1, surrounds the first diode 2.0 to 3.0 um from its diffusion. At zero bias its junction still collects the minority carriers and returns them to `vss`. A p+ tap ring on `vss` surrounds that well. A p+ body tap on `vss` sits above the diode inside the well, because Magic's latch-up rule (LU.2) does not count a p+ tap across an n-well ring. The well lies in the thick-oxide region and is drawn to the high-voltage well rules: 0.4 um of well round its tap, and 1.4 um from that tap to any p+ tap. A p+ guard ring on `vss` surrounds the whole block inside the thick-oxide region, and a 2 um n-well ring, tied to `vstore` on metal2 across the guard ring, surrounds that. The `vstore` well comes no nearer than 11.1 um to the first diode's diffusion, with the `vss` well and two p+ rings between them. Ports are labelled in the top cell: `rf` on metal3, `vstore` and `vss` on metal1.

| Figure | Value |
|---|---|
| size (outer edge of the n-well ring) | 190.6 um x 36.0 um, 6863 um2 |
| Magic DRC (full rules) and KLayout DRC | no violation |
| LVS (netgen) | 20 devices and 3 ports match |
| extracted capacitance rf to vss | 35.0 fF |
| extracted capacitance to vss of the held nodes n1, n3 and n5 | 28.0, 27.5 and 27.5 fF (beside their holding capacitors) |
| extracted capacitance to vss of the coupled nodes n2, n4 and n6 | 4.7 fF each |
| extracted capacitance n2, n4 and n6 to rf, parallel to xc2, xc4 and xc6 | 22.9 fF each |
| extracted capacitance vstore to vss, mostly the n-well ring | 162 fF |
| extracted wiring capacitance, all nets | 367 fF |

The figures are from `signoff run signoff/multiplier.toml --only drc,lvs,pex` and `signoff extract signoff/multiplier.toml multiplier` on commit ae328ae, and the capacitances are those of the extracted netlist. The planted layout fault leaves out the last coupling capacitor's strap to the `rf` bus (xc6), so that LVS fails. `doc/multiplier_layout.png` is drawn from the built GDS by `python3 -m carvest.plots layout`.

## Results

The multiplier alone is judged by the `drive` bench of `signoff/multiplier.toml` on the extracted netlist: the 50 ohm source and the board match drive the multiplier into 20 pF of cap_mim_m3_1 storage and a 400 kohm load at -10 dBm. The settled output is the zero of the mean net storage current over cycles 300 to 400, found by secant and bisection steps on the held preset (the search of `sense`, with a first step of 0.1 V). `nplus_min` is the lowest voltage of any stage node over the last 100 cycles of the final run.

| Corner | vmult, extracted (V) | rout (kohm) | nplus_min (V) |
|---|---|---|---|
| tt, 27 C | 2.565 | 132 | -0.049 |
| ss, 0 C | 2.550 | 129 | -0.059 |
| ff, 70 C | 2.533 | 137 | -0.058 |

The row's limit is at least 1.6 V at every corner, and `signoff/multiplier.toml` ends `SIGNOFF PASS` in the CI run of commit 3a4b732, which made these figures and those below.

The whole chain is judged by `sense` in `signoff/carvest.toml`, on the extracted multiplier and limiter with the regulator's schematic (same CI run):

| Corner | vmult at -10 dBm, 2 uA (V) | chain_rail (V) | rail (V) | rf_min (V) | isub_ua | vmult at +3 dBm, 0 uA (V) | rf_min at +3 dBm (V) | isub_ua at +3 dBm |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 2.794 | 1.1957 | 1.1954 | -1.018 | 15.8 | 2.812 | -1.268 | 520 |
| ss, 0 C | 3.048 | 1.2165 | 1.2166 | -1.052 | 23.4 | 3.065 | -1.281 | 541 |
| ff, 70 C | 2.459 | 1.1665 | 1.1660 | -0.959 | 9.2 | 2.482 | -1.249 | 500 |

At -10 dBm the storage reaches the limiter's knee at every corner. `rf` is the only node that swings far below `vss`: the stage nodes stay within 0.06 V of it at -10 dBm and 0.30 V at +3 dBm (`nplus_min`). `isub_ua` is the mean forward current of the first diode's junction on `rf`, which ngspice returns to the body pin (see the datasheet's section on the injection at `rf`).

At -14 dBm and 2 uA (tt, the specification's stretch) the whole chain settles at 1.965 V, above the 1.6 V aimed at, and the rail through the fitted source is 1.197 V. `doc/sense-sweep.md` records the chain from -20 to +3 dBm at tt.

One 400-cycle run of source, L-match, extracted multiplier and limiter, MIM storage and a 600 kohm load took 4.7 s of one core with the six-stage cell. Each res_xhigh_po instance adds about 0.6 s, which is why the limiter's pull-down is two long segments. The regulator is not part of this figure.
