# Multiplier and limiter

The multiplier is a five-diode Dickson-type chain of diode-connected sky130_fd_pr__nfet_03v3_nvt devices. The first diode takes `rf` directly, so the chain has an odd number of diodes and follows Vn = n(Vi - Vd) with n = 5. Nodes n2 and n4 couple to `rf` through cap_mim_m3_1 capacitors, and nodes n1 and n3 hold against `vss`. The block contains no storage. The 20 pF storage capacitor on `vstore` is part of the testbench, as are the L-match and the load.

The limiter holds `vstore` at or below 3.3 V at +3 dBm. Two weak pfet_g5v0d10v5 diodes, each in its own well, feed about 12 Mohm of res_xhigh_po to `vss`. Their junction drives the gate of a 60 um nfet_g5v0d10v5 shunt from `vstore` to `vss`. The shunt stays off until the stack current across the resistor reaches its threshold, so leakage at 2.0 V is mostly the stack's own current.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| multiplier | rf | in | carrier from the L-match, dc path to `vss` through the board coil |
| multiplier | vstore | out | multiplied output into the external storage |
| multiplier | vss | supply | ground and body of every diode |
| limiter | vstore | in | clamped node |
| limiter | vss | supply | ground |

## Devices

| Device | Size | Reason |
|---|---|---|
| diodes xd1 to xd5 | nfet_03v3_nvt w=2 l=0.9 | longest length bin, so reverse leakage stays far under the load |
| coupling and holding capacitors | cap_mim_m3_1 16 um x 16 um, about 0.5 pF | about 10 mV ripple a stage at 3.5 uA |
| stack xp1, xp2 | pfet_g5v0d10v5 w=0.42 l=4 | low w/l keeps the stack current near 20 nA at 2.0 V, ff, 70 C |
| pull-down xr1, xr2 | res_xhigh_po w=0.35 l=1050 each | about 12 Mohm, sets the stack current that turns the shunt on |
| shunt xs1 to xs4 | nfet_g5v0d10v5 w=15 l=1 each | sinks 15 uA at 3.19 V at ss, 0 C |

## Stage count

The stage count comes from ngspice sweeps of the multiplier alone, run by `python3 -m carvest.fit` (about 2.5 minutes of one core). Each n from 3 to 9 is built from the committed device sizes and driven by an ideal 900 MHz sine of amplitude Vi on `rf`, with 20 pF on the output and a current load of 0.5 uA or 3.5 uA. Every run lasts 400 carrier cycles from a preset of the output and stage nodes. The settled output is the preset where the mean net current into storage over the last 100 cycles crosses zero, bracketed by presets under 0.15 V apart. The law's Vd is then fitted by least squares at the known n.

| n | Vn at 0.85 V | Vn at 0.97 V | Vn at 1.09 V | Vd, 0.5 uA | rms, mV | Vd, 3.5 uA | rms, mV | law at 1.09 V, 3.5 uA |
|---|---|---|---|---|---|---|---|---|
| 3 | 1.518 | 1.780 | 2.052 | 0.376 | 76 | 0.489 | 85 | 1.80 |
| 5 | 2.454 | 2.881 | 3.321 | 0.393 | 136 | 0.512 | 155 | 2.89 |
| 7 | 3.183 | 3.744 | 4.322 | 0.434 | 221 | 0.544 | 241 | 3.82 |
| 9 | 3.720 | 4.393 | 5.083 | 0.481 | 325 | 0.576 | 345 | 4.62 |

The output columns are at 0.5 uA, tt and 27 C. The sweep covers 0.85 to 1.09 V because the input amplitude at -10 dBm is 1.09 V for every n (see the L-match below), so Vd is an operating-point value. The output rises by 0.6n to 0.75n per volt of Vi instead of n, because Vd grows along the chain with the body effect and with the first diode's reverse conduction. The residual grows with n for the same reason.

n = 5 is chosen. It is the smallest n whose law at 1.09 V and 3.5 uA clears 1.8 V by more than its own rms residual. n = 3 reaches 1.80 V on the law alone, and an RF run of a three-diode chain through its own match, without the limiter, gave 1.73 V at tt, under the 1.8 V design aim. A larger n only raises the output that the limiter must absorb at +3 dBm. `doc/multiplier_fit.png` plots the points and fitted lines.

## L-match

The board is a series coil with its loss resistor R = omega*L/Q (Q = 30) and a shunt capacitor at the multiplier side, both ideal in the benches. It is designed by `carvest.lmatch.design` at -10 dBm, 3.5 uA from `vstore` (2 uA load and about 1.5 uA for the regulator), tt and 27 C. There the multiplier input measured Rin = 9.28 kohm in parallel with Cin = 13.8 fF, taken from the fundamental of the `rf` current against the `rf` voltage by `carvest.lmatch.admittance`. The design converged in three passes of simulation and redesign.

| Element | Value |
|---|---|
| L | 96.0 nH |
| R (series with L) | 18.1 ohm |
| C (shunt, multiplier side) | 311 fF |

At this point 64% of the available power reaches Rin and the amplitude on `rf` is 1.09 V. Because the first diode's `rf` terminal swings below `vss`, it conducts backwards once the amplitude passes about 1.1 V. Rin then falls, to 1.4 kohm at +3 dBm, so the `rf` amplitude stays near 1.6 V there.

## Results

Benches of source, L-match, multiplier, limiter, 16 cap_mim_m3_1 instances of 25 um x 25 um as the 20 pF storage, and a load on `vstore`. Values are schematic with the listed wire estimates. At -10 dBm the settled output is the zero of the mean net storage current over cycles 300 to 400, found by secant steps on the preset.

| Corner | vstore at -10 dBm, 3.5 uA sink (V) | rf amplitude (V) | Rin (kohm) | vstore at +3 dBm, 0 uA (V) |
|---|---|---|---|---|
| tt, 27 C | 2.644 | 1.086 | 9.28 | 2.989 |
| ss, 0 C | 2.642 | 1.108 | 9.90 | 3.212 |
| ff, 70 C | 2.447 | 1.042 | 8.19 | 2.704 |

The +3 dBm column is the mean of cycles 1400 to 1500 of a 1500-cycle run preset near the clamp. The limiter gate settles too slowly for a 400-cycle run to give this figure (see the failure note on limiter gate lag). At tt the output resistance at -10 dBm is about 80 kohm.

Limiter dc current, from a dc sweep of the limiter alone:

| Corner | at 1.6 V (nA) | at 2.0 V (nA) | at 3.3 V (uA) | voltage at 15 uA (V) |
|---|---|---|---|---|
| tt, 27 C | 0.75 | 8.8 | 349 | 2.957 |
| ss, 0 C | 0.11 | 3.4 | 67 | 3.192 |
| ff, 70 C | 4.7 | 28.1 | 854 | 2.655 |

The specification's leakage budget is under 50 nA at 2.0 V, ff and 70 C.

One 400-cycle run (step Tc/40, 16008 points, four vectors saved) of source, L-match, multiplier, limiter, MIM storage and a 2 uA resistive load takes 2.4 s of one core with the models included directly. Each res_xhigh_po instance adds about 0.6 s, which is why the pull-down is two long segments. The regulator is not part of this figure.
