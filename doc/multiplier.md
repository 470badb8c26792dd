# Multiplier

The multiplier is a clamp followed by a three-diode Dickson-type chain, all diode-connected sky130_fd_pr__nfet_03v3_nvt devices. `rf` reaches the first node `n1` only through a series cap_mim_m3_1 (xc1), and the clamp conducts from `vss` into `n1` on every negative half cycle. The clamp is eight units in parallel, each two native devices in series with both gates on `vss`. No n+ junction connects to `rf`, so the substrate never sees the carrier's negative swing. Node `n3` couples to `rf` through xc3, node `n2` holds against `vss` through xc2, and xd4 charges `vstore`. Counting the clamp, the chain follows Vn = n(Vi - Vd) with n = 4. The block contains no storage. The 20 pF storage capacitor on `vstore` is part of the testbench, as are the L-match and the load.

The count is even because of the clamp. Each diode adds Vi - Vd only when it passes from a node held against `vss` to one coupled to `rf`, or back. The clamp starts at `vss` and the output is held against `vss`, so every such chain has an even number of diodes. The earlier chain drove its first diode from `rf` itself and so had an odd count (n = 5), at the price of forward biasing that diode's n+ drain into the substrate (see the failure note on substrate injection). No single-ended chain can have both a clamp on `vss` and an odd count.

The limiter on `vstore` is described in `limiter.md`.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| multiplier | rf | in | carrier from the L-match, reaching only capacitor plates (no dc path inside the block) |
| multiplier | vstore | out | multiplied output into the external storage |
| multiplier | vss | supply | ground and body of every diode |

## Devices

| Device | Size | Reason |
|---|---|---|
| clamp xd1a0 to xd1b7 | nfet_03v3_nvt w=10 l=0.9, eight stacked pairs | a 1.8 um channel in two devices has far less reverse leakage per forward current than one 0.9 um device, so `n1` stays about 0.4 V below `vss` at the +3 dBm peak and the sensitivity holds at ff and 70 C |
| diodes xd2 to xd4 | nfet_03v3_nvt w=4 l=0.9 | longest length the model accepts, so reverse leakage stays under the load; w=4 gives 0.12 V more output at ff and 70 C than w=2 |
| series, coupling and holding capacitors xc1 to xc3 | cap_mim_m3_1 16 um x 16 um, about 0.5 pF | about 10 mV ripple a stage at 3.5 uA; all alike |

## Stage count

The stage count comes from ngspice sweeps of the multiplier alone, run by `make fit` (`python3 -m carvest.fit`). Each n from 2 to 8 is a clamp and n - 1 diodes with the committed device sizes, driven by an ideal 900 MHz sine of amplitude Vi on `rf`, with 20 pF on the output and a current load of 0.5 uA or 3.5 uA. Every run lasts 400 carrier cycles from a preset of the output and stage nodes. The settled output is the preset where the mean net current into storage over the last 100 cycles crosses zero, bracketed by presets under 0.15 V apart. The law's Vd is then fitted by least squares at the known n.

| n | Vn at 0.99 V | Vn at 1.11 V | Vn at 1.23 V | Vd, 0.5 uA | rms, mV | Vd, 3.5 uA | rms, mV | law at 1.23 V, 3.5 uA |
|---|---|---|---|---|---|---|---|---|
| 2 | 1.307 | 1.496 | 1.685 | 0.362 | 42 | 0.413 | 43 | 1.63 |
| 4 | 2.596 | 2.959 | 3.331 | 0.370 | 92 | 0.455 | 98 | 3.10 |
| 6 | 3.652 | 4.173 | 4.704 | 0.414 | 159 | 0.504 | 169 | 4.36 |
| 8 | 4.477 | 5.131 | 5.796 | 0.468 | 245 | 0.547 | 254 | 5.46 |

The output columns are at 0.5 uA, tt and 27 C (schematic, `make fit` on commit b90be5f, 5.7 minutes of one core beside other runs). The sweep spans the `rf` amplitude of 1.23 V that the four-diode chain reaches at -10 dBm through the board match (see below). With the clamp the input no longer limits itself, so that amplitude now depends on the chain and the match. The output rises by about 0.75n per volt of Vi instead of n, because Vd grows along the chain with the body effect. The residual grows with n for the same reason.

n = 4 is chosen. It is the smallest n whose law at 1.23 V and 3.5 uA clears 1.8 V by more than its own rms residual. n = 2, a clamp and one diode, reaches 1.63 V. A larger n only raises the output that the limiter must absorb at +3 dBm. `doc/multiplier_fit.png` plots the points and fitted lines.

## L-match

The board is a series coil with its loss resistor R = omega*L/Q (Q = 30) and a shunt capacitor at the multiplier side, both ideal in the benches. It is designed at -10 dBm with 3.5 uA drawn from `vstore` (2 uA load and about 1.5 uA for the regulator), tt and 27 C, by `python3 -m carvest.lmatch NETLIST`. Each pass settles the storage with the current match, takes Rin and Cin from the fundamental of the `rf` current against the `rf` voltage over the last 100 cycles, and redesigns the match with `carvest.lmatch.design`. Three passes converge.

| Multiplier netlist | L (nH) | R (ohm) | C (fF) | Rin (kohm) | Cin (fF) | rf amplitude (V) | vstore at 3.5 uA (V) |
|---|---|---|---|---|---|---|---|
| schematic, commit 5f9ff77 | 108.52 | 20.46 | 238.7 | 12.78 | 48.8 | 1.227 | 2.810 |
| extracted, commit 5f9ff77 | 110.45 | 20.82 | 198.7 | 13.40 | 83.8 | 1.249 | 2.815 |

The extraction adds 35 fF at `rf`, mostly the metal3 bottom plates of xc1 and xc3, the `rf` bus over the substrate and the wiring of the clamp, so the extracted tuning lowers C by 40 fF. That set, L = 110.45 nH, R = 20.82 ohm and C = 198.7 fF, is the board (`carvest.lmatch.BOARD`) and serves every corner and every bench.

## Layout

`layout/multiplier.py` draws the cell `multiplier` with gdstk, and `make build/gds/multiplier.gds` builds it. The clamp, xc1, xd2, xc2, xd3, xc3 and xd4 are placed in one row in chain order, so every stage node runs only between its own capacitor and its two diodes. Each capacitor's metal4 top plate extends sideways at its node's height to via stacks beside the neighbouring diodes. The bottom plates of xc1 and xc3 join a metal3 `rf` bus below the row, and that of xc2 joins the `vss` guard ring above it, so no bottom plate loads a stage node. Every capacitor is the same 16 um square.

The native devices carry the thick-oxide (75/20), LVTN, HVNTM and native-device (81/60) layers as the PDK's generator draws them. The clamp is one row of 16 gates, 10 um wide, in series pairs joined by uncontacted diffusion. Every gate and every other contacted column is on `vss`, and the columns between are `n1`. A p+ tap ring on `vss` surrounds the whole block inside the thick-oxide region, and a 2 um n-well ring, tied to `vstore` on metal2 across the guard ring, surrounds that. Ports are labelled in the top cell: `rf` on metal3, `vstore` and `vss` on metal1.

| Figure | Value |
|---|---|
| size (outer edge of the n-well ring) | 115.2 um x 36.0 um, 4145 um2 |
| Magic DRC (full rules) and KLayout DRC | no violation |
| LVS (netgen) | 22 devices and 3 ports match |
| extracted capacitance rf to vss | 17.9 fF |
| extracted capacitance n1, n2, n3 to vss | 12.4, 27.3 (beside xc2), 4.4 fF |
| extracted capacitance n1 and n3 to rf, parallel to xc1 and xc3 | 22.9 fF each |

The figures are from `signoff run signoff/multiplier.toml` on commit b90be5f. `doc/multiplier_layout.png` is drawn from the built GDS by `python3 -m carvest.plots layout`.

## Results

The multiplier alone is judged by the `drive` bench of `signoff/multiplier.toml` on the extracted netlist: the 50 ohm source and the board match drive the multiplier into 20 pF of cap_mim_m3_1 storage and a 400 kohm load at -10 dBm. The settled output is the zero of the mean net storage current over cycles 300 to 400, found by secant and bisection steps on the preset (the same search as `sense`). `nplus_min` is the lowest voltage of any stage node over the last 100 cycles of the final run.

| Corner | vmult, extracted (V) | rout (kohm) | nplus_min (V) |
|---|---|---|---|
| tt, 27 C | 2.615 | 117 | -0.157 |
| ss, 0 C | 2.783 | 122 | -0.173 |
| ff, 70 C | 2.017 | 111 | -0.161 |

The row's limit is at least 1.6 V at every corner (`signoff run signoff/multiplier.toml`, commit b90be5f). The least margin is at ff and 70 C, where the clamp's and diodes' reverse leakage loads `rf`.

The figures above are from the CI run of commit c5bd2ee, where the `drive` bench gives the same values as in the run of commit b90be5f. The whole chain is judged by `sense` in `signoff/carvest.toml`, on the extracted multiplier and limiter with the regulator's schematic (CI run of commit c5bd2ee):

| Corner | vmult at -10 dBm, 2 uA (V) | chain_rail at -10 dBm, 2 uA (V) | rail (V) | vmult at +3 dBm, 0 uA (V) | nplus_min at +3 dBm (V) |
|---|---|---|---|---|---|
| tt, 27 C | 2.791 | 1.1956 | 1.1954 | 2.834 | -0.381 |
| ss, 0 C | 3.050 | 1.2168 | 1.2166 | 3.084 | -0.402 |
| ff, 70 C | 2.107 | 1.1666 | 1.1667 | 2.510 | -0.373 |

At ss and 0 C, -10 dBm already brings storage to the limiter's knee. The stage nodes stay within 0.40 V of `vss` at +3 dBm at every corner, against about 0.3 V aimed at. A wider clamp comes closer but loses the sensitivity at ff and 70 C (see the failure note on the clamp's leakage). `nplus_min` watches the stage nodes only, since the clamp's inner nodes lie between `vss` and `n1` whichever way it conducts. At ff and 70 C the native devices also leak about 3 uA back from storage when the carrier stops, which empties storage in a 5 us gap (see the note on the carrier gap at ff and 70 C).

At +3 dBm the devices see their largest reverse voltage. With the extracted multiplier alone and the storage held at its settled +3 dBm value (3.15 V at tt, 3.37 V at ss and 0 C), `n1` rises to 3.8 and 3.9 V, which the clamp's two series devices share, and the chain diodes see at most 3.1 and 3.2 V (xd3). The signoff checks do not cover device voltages.

At -14 dBm and 2 uA (tt, the specification's stretch) the whole chain settles at 1.372 V, under the 1.6 V aimed at, and the rail through the fitted source is 1.136 V, under 1.14 V (CI run of commit c5bd2ee). The unclamped five-diode chain reached 1.70 V there in the CI run of commit 20c7fe3.

One 400-cycle run (step Tc/40, 16008 points, four vectors saved) of source, L-match, multiplier, limiter, MIM storage and a 2 uA resistive load takes 2.4 s of one core with the models included directly. Each res_xhigh_po instance adds about 0.6 s, which is why the pull-down is two long segments. The regulator is not part of this figure.
