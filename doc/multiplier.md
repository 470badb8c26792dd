# Multiplier

The multiplier is a clamp followed by a Dickson-type chain of five diodes, all built from diode-connected sky130_fd_pr__nfet_03v3_nvt devices. `rf` reaches the first node `n1` only through a series cap_mim_m3_1 (xc1), and the clamp conducts from `vss` into `n1` on every negative half cycle. The clamp is eight units in parallel, each two native devices in series with both gates on `vss`. Every chain diode is likewise two native devices in series (xd2a and xd2b to xd6a and xd6b), with both gates on the diode's anode and an inner node `s2` to `s6`. No n+ junction connects to `rf`, so the substrate never sees the carrier's negative swing. Nodes `n3` and `n5` couple to `rf` through xc3 and xc5, nodes `n2` and `n4` hold against `vss` through xc2 and xc4, and the pair xd6a, xd6b charges `vstore`. Counting the clamp, the chain follows Vn = n(Vi - Vd) with n = 6. The block contains no storage. The 20 pF storage capacitor on `vstore` is part of the testbench, as are the L-match and the load.

The count is even because of the clamp. Each diode adds Vi - Vd only when it passes from a node held against `vss` to one coupled to `rf`, or back. The clamp starts at `vss` and the output is held against `vss`, so every such chain has an even number of diodes. The earlier chain drove its first diode from `rf` itself and so had an odd count (n = 5), at the price of forward biasing that diode's n+ drain into the substrate (see the failure note on substrate injection). No single-ended chain can have both a clamp on `vss` and an odd count.

The limiter on `vstore` is described in the limiter note.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| multiplier | rf | in | carrier from the L-match, reaching only capacitor plates (no dc path inside the block) |
| multiplier | vstore | out | multiplied output into the external storage |
| multiplier | vss | supply | ground and body of every diode |

## Devices

| Device | Size | Reason |
|---|---|---|
| clamp xd1a0 to xd1b7 | nfet_03v3_nvt w=10 l=0.9, eight stacked pairs | a 1.8 um channel in two devices has far less reverse leakage per forward current than one 0.9 um device, so `n1` stays within 0.37 V of `vss` at the +3 dBm peak and the sensitivity holds at ff and 70 C |
| diodes xd2a to xd6b | nfet_03v3_nvt w=4 l=0.9, five stacked pairs, both gates on the anode | in reverse the lower device has zero gate drive and the upper one sees its gate below its source by the lower one's drop, which cuts the reverse current from storage at ff and 70 C to a third; w=8 pairs carry about twice the reverse current of w=4 and give less output there |
| series, coupling and holding capacitors xc1 to xc5 | cap_mim_m3_1 16 um x 16 um, about 0.5 pF | about 10 mV ripple a stage at 3.5 uA; all alike |

## Stage count

The law of the chain comes from ngspice sweeps of the multiplier alone, run by `make fit` (`python3 -m carvest.fit`). Each n from 2 to 8 is the clamp and n - 1 stacked diode pairs with the committed device sizes, driven by an ideal 900 MHz sine of amplitude Vi on `rf`, with 20 pF on the output and a current load of 0.5 uA or 3.5 uA. Every run lasts 400 carrier cycles from a preset of the output and stage nodes. The settled output is the preset where the mean net current into storage over the last 100 cycles crosses zero, bracketed by presets under 0.15 V apart. The law's Vd is then fitted by least squares at the known n.

| n | Vn at 0.99 V | Vn at 1.11 V | Vn at 1.23 V | Vd, 0.5 uA | rms, mV | Vd, 3.5 uA | rms, mV | law at 1.10 V, 3.5 uA |
|---|---|---|---|---|---|---|---|---|
| 2 | 1.298 | 1.486 | 1.675 | 0.367 | 42 | 0.450 | 44 | 1.30 |
| 4 | 2.462 | 2.823 | 3.188 | 0.404 | 96 | 0.519 | 106 | 2.32 |
| 6 | 3.394 | 3.901 | 4.415 | 0.459 | 171 | 0.573 | 185 | 3.16 |
| 8 | 4.089 | 4.715 | 5.355 | 0.520 | 267 | 0.619 | 280 | 3.85 |

The output columns are at 0.5 uA, tt and 27 C (schematic, `make fit` on commit b3b7889, 4.8 minutes of one core beside other runs). The sweep spans the `rf` amplitude of 1.10 V that the six-stage chain reaches at -10 dBm through the board match (see below). With the clamp the input does not limit itself, so that amplitude depends on the chain and the match. The output rises by about 0.7n per volt of Vi instead of n, because Vd grows along the chain with the body effect. The residual grows with n for the same reason. A stacked pair has a larger forward drop than one device, so Vd is up to 0.07 V higher than with single diodes.

The law alone would choose n = 4, the smallest n whose law at 1.10 V and 3.5 uA clears 1.8 V by more than its own rms residual, and `make fit` prints that choice. The count is six because of the reverse current at ff and 70 C. There the native devices conduct as depletion devices with no gate drive, so the multiplier passes current back from storage whenever the carrier stops, and the storage must then carry the regulator through a 5 us gap (the `carrier_gap` row). The gap starts from storage no higher than the limiter's knee, about 2.44 V at ff and 70 C. The earlier chain (n = 4, single w=4 diodes) settled at 2.107 V there and passed 3.17 uA back at 1.9 V, and the rail fell to 0.741 V in the gap. The chain of six stages with stacked diodes reaches the limiter's knee at every corner and passes 0.97 uA back at 1.9 V, so the rail stays in its band (1.143 V at the lowest). The variants tried are recorded in the failure note on the carrier gap at ff and 70 C. `doc/multiplier_fit.png` plots the points and fitted lines.

| Multiplier at ff, 70 C, `rf` to `vss` through the coil's loss resistance | Reverse current at 0.6 V (uA) | at 1.9 V (uA) | at 2.6 V (uA) |
|---|---|---|---|
| n = 4, single diodes, extracted | 2.68 | 3.17 | 3.30 |
| n = 6, stacked pairs, extracted | 0.91 | 0.97 | 0.97 |

The figures are dc sweeps of storage from 0.6 to 2.6 V with `vstore` held by a source. The four-stage row is from the failure note on the carrier gap, and the six-stage row is on the extracted netlist of the `signoff sim` sense run on commit ba03914, with 18.31 ohm on `rf`.

## L-match

The board is a series coil with its loss resistor R = omega*L/Q (Q = 30) and a shunt capacitor at the multiplier side, both ideal in the benches. It is designed at -10 dBm with 3.5 uA drawn from `vstore` (2 uA load and about 1.5 uA for the regulator), tt and 27 C, by `python3 -m carvest.lmatch NETLIST`. The tuning deck holds the multiplier, the limiter's schematic, a 2 nF hold on storage and the top cell's wire estimates (10 fF on `rf` and 20 fF on `vstore`), so the match suits the chain as it is connected. Each pass settles the storage with the current match, takes Rin and Cin from the fundamental of the `rf` current against the `rf` voltage over the last 100 cycles, and redesigns the match with `carvest.lmatch.design`. Cin includes the 10 fF on `rf`.

| Pass | L (nH) | C (fF) | vstore at 3.5 uA (V) | rf amplitude (V) | Rin (kohm) | Cin (fF) |
|---|---|---|---|---|---|---|
| 1, from the four-stage board | 110.45 | 198.7 | 1.798 | 0.774 | 8.84 | 130.9 |
| 2 | 94.24 | 199.7 | 2.789 | 1.097 | 9.53 | 126.1 |
| 3 | 97.06 | 195.0 | 2.791 | 1.099 | 9.54 | 126.1 |
| 4 | 97.08 | 195.0 | 2.793 | 1.099 | 9.55 | 126.1 |

These are the passes of `python3 -m carvest.lmatch build/extracted/multiplier.spice --passes 4`, with the tuning deck of commit ba03914, on the extracted cell of commit 9f524e4. The storage settles at the limiter's knee from the second pass on. The last pass gives L = 97.12 nH, R = 18.31 ohm and C = 194.9 fF, which is the board (`carvest.lmatch.BOARD`) and serves every corner and every bench. The four-stage board was tuned without the wire estimates, which the whole chain carries.

## Layout

`layout/multiplier.py` draws the cell `multiplier` with gdstk, and `make build/gds/multiplier.gds` builds it. The first diode (xd1a and xd1b), xc1, xd2, xc2, xd3, xc3, xd4, xc4 and xd5 are placed in one row in chain order, so every stage node runs only between its own capacitor and its two diodes. Each capacitor's metal4 top plate extends sideways at its node's height to via stacks beside the neighbouring diodes. The bottom plates of the coupling capacitors xc2 and xc4 join a metal3 `rf` bus below the row, and those of the holding capacitors xc1 and xc3 join the `vss` guard ring above it, so no bottom plate loads a stage node. The first diode's anode reaches the same bus through a via stack. Every capacitor is the same 16 um square. The constant `STAGES` in the script is the number of diode pairs, and any odd count is drawn in the same pattern.

The native devices carry the thick-oxide (75/20), LVTN, HVNTM and native-device (81/60) layers as the PDK's generator draws them. Each diode is two 4 um gates in series joined by uncontacted diffusion, with both gates tied to the anode column on local interconnect.

The first diode's drain is `rf`, which swings below `vss` on every negative half cycle, so that junction injects electrons into the substrate (Carvest architecture, section The odd-stage multiplier). They are collected beside the diode. An n-well ring with an n+ tap, strapped to `vss` on metal1, surrounds the first diode 2.0 to 3.0 um from its diffusion. At zero bias its junction still collects the minority carriers and returns them to `vss`. A p+ tap ring on `vss` surrounds that well. A p+ body tap on `vss` sits above the diode inside the well, because Magic's latch-up rule (LU.2) does not count a p+ tap across an n-well ring. The well lies in the thick-oxide region and is drawn to the high-voltage well rules: 0.4 um of well round its tap, and 1.4 um from that tap to any p+ tap. A p+ guard ring on `vss` surrounds the whole block inside the thick-oxide region, and a 2 um n-well ring, tied to `vstore` on metal2 across the guard ring, surrounds that. The `vstore` well comes no nearer than 11.1 um to the first diode's diffusion, with the `vss` well and two p+ rings between them. Ports are labelled in the top cell: `rf` on metal3, `vstore` and `vss` on metal1.

| Figure | Value |
|---|---|
| size (outer edge of the n-well ring) | 137.2 um x 36.0 um, 4939 um2 |
| Magic DRC (full rules) and KLayout DRC | no violation |
| LVS (netgen) | 14 devices and 3 ports match |
| extracted capacitance rf to vss | 24.2 fF |
| extracted capacitance to vss of n1, n2, n3 and n4 | 28.0 (beside xc1), 4.7, 27.5 (beside xc3), 4.7 fF |
| extracted capacitance n2 and n4 to rf, parallel to xc2 and xc4 | 22.9 fF each |
| extracted capacitance n1 and n3 to rf | 0.5 and 0.1 fF |
| extracted capacitance vstore to vss, mostly the n-well ring | 123 fF |
| extracted wiring capacitance, all nets | 261.4 fF |

The figures are from `signoff run signoff/multiplier.toml --only drc,lvs,pex,faults` and `signoff extract signoff/multiplier.toml multiplier` on commit 934faae, and the capacitances are those of the extracted netlist. The same run catches the planted layout fault, in which the last coupling capacitor's strap to the `rf` bus is left out. Seven stages were also drawn (`STAGES = 7`) and passed both DRCs and LVS against a seven-stage trial schematic, 190.6 um x 36.0 um with 20 devices. That schematic is not part of the project. `doc/multiplier_layout.png` is drawn from the built GDS by `python3 -m carvest.plots layout`.

## Results

The multiplier alone is judged by the `drive` bench of `signoff/multiplier.toml` on the extracted netlist: the 50 ohm source and the board match drive the multiplier into 20 pF of cap_mim_m3_1 storage and a 400 kohm load at -10 dBm. The settled output is the zero of the mean net storage current over cycles 300 to 400, found by secant and bisection steps on the preset (the same search as `sense`). `nplus_min` is the lowest voltage of any stage node over the last 100 cycles of the final run.

| Corner | vmult, extracted (V) | rout (kohm) | nplus_min (V) |
|---|---|---|---|
| tt, 27 C | 2.577 | 159 | -0.151 |
| ss, 0 C | 2.654 | 161 | -0.165 |
| ff, 70 C | 2.208 | 159 | -0.158 |

The row's limit is at least 1.6 V at every corner (`signoff run signoff/multiplier.toml` on commit b3b7889, which ends `SIGNOFF PASS`). The least margin is at ff and 70 C, where the reverse current of the clamp and the diodes loads `rf`.

The whole chain is judged by `sense` in `signoff/carvest.toml`, on the extracted multiplier and limiter with the regulator's schematic (`signoff sim signoff/carvest.toml sense --corner tt,ss_cold,ff_hot` on commit ba03914):

| Corner | vmult at -10 dBm, 2 uA (V) | chain_rail at -10 dBm, 2 uA (V) | rail (V) | chain_pg (V) | vmult at +3 dBm, 0 uA (V) | nplus_min at +3 dBm (V) |
|---|---|---|---|---|---|---|
| tt, 27 C | 2.795 | 1.1958 | 1.1953 | 1.1958 | 2.829 | -0.350 |
| ss, 0 C | 3.051 | 1.2170 | 1.2166 | 1.2170 | 3.079 | -0.368 |
| ff, 70 C | 2.451 | 1.1661 | 1.1661 | 1.1661 | 2.503 | -0.351 |

At -10 dBm the storage reaches the limiter's knee at every corner. The stage nodes stay within 0.37 V of `vss` at +3 dBm at every corner, against about 0.3 V aimed at. A wider clamp comes closer but loses the sensitivity at ff and 70 C (see the failure note on the clamp's leakage). `nplus_min` watches the stage nodes only, since the inner nodes of the clamp and of the diode pairs lie between two stage nodes or between `vss` and `n1`, whichever way they conduct.

At -14 dBm and 2 uA (tt, the specification's stretch) the whole chain settles at 1.493 V, under the 1.6 V aimed at, and the rail through the fitted source is 1.197 V, which clears 1.14 V. The same run gives 1.686 V and 1.220 V at ss and 0 C, and 1.042 V and 0.447 V at ff and 70 C.

The device voltages at +3 dBm, the rail bench and the mismatch samples have not been run on the six-stage cell.

One 400-cycle run (step Tc/40, 16008 points, seven vectors saved) of source, L-match, extracted multiplier and limiter, MIM storage and a 600 kohm load takes 4.7 s of one core with the models included directly. Each res_xhigh_po instance adds about 0.6 s, which is why the pull-down is two long segments. The regulator is not part of this figure.
