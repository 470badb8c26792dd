# Carrier gap at ff and 70 C

The `carrier` testbench settles the whole chain at -10 dBm and 2 uA, turns the carrier off for 5 us and brings it back at +3 dBm for 1500 cycles. The `carrier_gap` row asks for a rail of at least 1.116 V throughout. With the four-stage multiplier (a clamp and three single w=4 diodes), the chain settled at only 2.107 V of storage at ff_hot, storage fell from 2.105 to 0.751 V during the gap and the rail reached 0.741 V just after the carrier returned (5.23 us). The rail had only recovered to 1.102 V at the end of the record, 1.67 us later. At tt and ss_cold the rail stayed at 1.178 and 1.206 V. These were runs of the `carrier` bench on the extracted multiplier and limiter and the regulator's schematic, made while the project stood between commits 4816470 and f0cbfbe, which differ in neither extracted cell nor the regulator's netlist that the decks include.

## Cause

Charge balance over the gap gives 17.9 pF of storage at ff_hot (the MIM's low corner). At 1.9 V the storage delivers 5.88 uA:

| Path | Current at 1.9 V (uA) |
|---|---|
| load (600 kohm at 1.167 V) | 1.94 |
| regulator | 1.08 |
| limiter | 0.02 |
| reverse through the multiplier | about 2.9 (3.17 at dc) |

The dc figure is the multiplier alone at ff_hot with `vstore` held at 1.9 V and `rf` grounded through the match resistance. The reverse current hardly depends on storage (2.68 uA at 0.6 V, 3.30 uA at 2.6 V), because a diode-connected native device always has zero gate drive in reverse, and at ff and 70 C such a device conducts as a depletion device. One w=4 l=0.9 device with source and body on `vss` passes 3.2 uA at 0.1 V and 12.5 uA at 2.1 V with its gate on its source. With the gate 0.1 V below the source the current falls to 0.5 to 2.7 uA, and at 0.3 V below to 10 to 18 nA. At 1.9 V the wide clamp holds `n1` at 6 mV, `n2` sits at 0.11 V and `n3` at 0.42 V, so xd4 carries 1.48 V. Each element of the chain passes the same current, and the one with the least body effect and most drain voltage sets it.

Two bounds fix the budget. The regulator leaves the band once storage falls below about 1.25 V (rail 1.124 V at 1.25 V during the gap). The limiter at ff_hot starts to draw at about 2.44 V, so no multiplier can start the gap higher (the `sense` search at ff_hot shows a net current of -1.6 uA at 2.39 V, -2.6 uA at 2.45 V and -63 uA at 2.50 V). The load and regulator alone take 15 pC in 5 us, which is 0.84 V of the 17.9 pF. From 2.44 V this leaves about 1.2 uA on average for the multiplier's reverse current, against 2.9 uA now. Without any reverse current, the present 2.107 V would just be enough.

## Attempts

Every variant is the extracted multiplier of those runs with its stage nodes edited by hand. Added devices carry schematic junction areas, and added nodes carry the extracted wire loads of `n2` (held) or `n3` (coupled). The settled storage is the zero of the mean net current over cycles 300 to 400 of a 400-cycle run of the multiplier and the extracted limiter on a 2 nF hold, with a sink of the regulator's and load's draw from the `sense` runs (3.02 uA at ff_hot, 2.85 uA at tt, 2.80 uA at ss_cold), presets 0.02 to 0.1 V apart. Where the zero lies on the limiter's knee between two presets 0.1 V apart, the table gives both. The gap runs are the bench's own keyed deck (`keyed.sp` of each corner) with the multiplier and, where noted, the match replaced, and storage preset to the variant's settled value. All figures are schematic-level edits of an extracted cell, and none of these runs went through `signoff`.

| Attempt | Settled storage at -10 dBm, 2 uA: ff_hot / tt / ss_cold (V) | Reverse current at 1.9 V, ff_hot, dc (uA) | Storage current at 1.9 V in the gap (uA) | Storage minimum in the gap, ff_hot (V) | Rail minimum, ff_hot (V) | What it costs |
|---|---|---|---|---|---|---|
| present chain, n = 4 | 2.107 / 2.792 / 3.050 | 3.17 | 5.88 | 0.751 | 0.741 | |
| 1: n = 6, one more held and coupled pair (xd5, xd6 w=4, two 16 um MIMs), board match | 2.314 / 2.70 to 2.80 / 3.050 | 2.20 | 4.99 | 1.075 | 1.006 | the board match no longer fits, so `rf` falls from about 0.92 to 0.76 V peak and storage gains only 0.21 V |
| 2: n = 4, xd4 two stacked w=4 devices with both gates on `n3`, board match | 1.955 / 2.70 to 2.80 / 3.015 | 2.02 | 4.19 | 0.845 | 0.817 | the stack's forward drop costs 0.15 V of storage at ff_hot, more than its lower leakage saves |
| 3: n = 6 with the last diode stacked as in attempt 2, match retuned | 2.451 / 2.790 / 3.051 | 1.62 | 4.44 | 1.291 | 1.138 | board match changed, two MIMs and three native devices more |
| 4: n = 6 with every chain diode stacked as in attempt 2, match retuned | 2.437 / 2.787 / 3.050 | 0.97 | 3.80 | 1.467 | 1.143 (1.159 in the gap) | board match changed, two MIMs and seven native devices more |

Attempts 3 and 4 settle at the limiter's knee at every corner. Each match was tuned at tt, 27 C with 3.5 uA by `carvest.lmatch.tune` on the variant's netlist and the limiter's schematic, where the storage sits at the knee (2.79 V). In these attempts "board match" is the four-stage board of 110.45 nH, 20.82 ohm, 198.7 fF.

| Attempt | L (nH) | R (ohm) | C (fF) |
|---|---|---|---|
| 3 | 91.88 | 17.32 | 237.5 |
| 4 | 96.90 | 18.27 | 216.6 |

On the board match the same two multipliers settle at only 2.131 V and below 1.80 V at ff_hot. Their keyed runs at every corner give:

| Attempt, corner | Rail before the gap (V) | Storage minimum in the gap (V) | Rail minimum (V) | Rail peak after the return (V) | Storage peak after the return (V) |
|---|---|---|---|---|---|
| 3, ff_hot | 1.166 | 1.291 | 1.138 | 1.259 | 2.497 |
| 3, tt | 1.196 | 2.098 | 1.180 | 1.257 | 2.974 |
| 3, ss_cold | 1.215 | 2.446 | 1.206 | 1.266 | 3.243 |
| 4, ff_hot | 1.166 | 1.467 | 1.143 | 1.250 | 2.547 |
| 4, tt | 1.196 | 2.109 | 1.180 | 1.256 | 2.967 |
| 4, ss_cold | 1.216 | 2.450 | 1.206 | 1.265 | 3.237 |

The present chain gives 1.178 and 1.206 V of rail minimum and 2.967 and 3.259 V of storage peak at tt and ss_cold. At ss_cold and +3 dBm with no load, both settle on the limiter at 3.08 V (multiplier and limiter alone on the 2 nF hold, net current +3.7 and -3.3 uA at 3.08 V, -96 and -103 uA at 3.10 V), so the 3.3 V clamp row keeps its margin.

In attempt 4 the rail no longer sets its minimum in the gap. The carrier's return lifts the rail to 1.250 V at about 5.5 us, and the loop then undershoots to 1.143 V, still 23 mV under its level before the gap and nearly flat at the end of the record (1.6 us after the return). Attempt 3 ends on the same 1.143 V. A longer record was not run, so whether the undershoot goes lower is not known.

Other variants were run only as far as the settled storage at ff_hot and the dc reverse current:

| Variant | Settled storage, ff_hot (V) | Reverse current at 1.9 V (uA) |
|---|---|---|
| n = 4, xd4 two stacked w=8 devices | below 2.00 | 2.75 |
| n = 4, every chain diode two stacked w=4 devices | below 2.00 | 1.31 |
| n = 4, every chain diode two stacked w=8 devices | below 2.00 | 2.57 |
| n = 4, xd4 w=1 or w=2 | not run | 2.21 and 2.83 |
| n = 8, board match | 2.304 | 1.73 |
| n = 8, last diode stacked, board match | 2.113 | 1.36 |
| n = 6, last diode stacked, board match | 2.131 | 1.62 |
| n = 6, every chain diode stacked, board match | below 1.80 | 0.97 |

A last diode four times narrower cuts the reverse current by only 30%, because that device then carries most of the voltage and its current grows with drain voltage. Stacked diodes of w=8 carry about twice the reverse current of w=4 and give less output at ff_hot.

## Conclusion

The row can be met at ff_hot only with both a larger stage count and a match tuned for it. On the board match no variant reaches the limiter's knee at ff_hot, and no stacking alone lowers the reverse current enough to make up the missing storage. The best figure is attempt 4, a rail minimum of 1.143 V at ff_hot against the 1.116 V limit (the bench's keyed deck, schematic edits of the extracted cell, regulator schematic), with the tt and ss_cold carrier rows and the +3 dBm clamp kept. Attempt 3 gives 1.138 V with three devices fewer.

Attempt 4 was taken together with a new match, and it is now the multiplier (see the multiplier note for its devices, layout and match).

## Drawn cell

The six-stage cell is drawn as attempt 4 (commit 9f524e4) and passes Magic's and KLayout's DRC and netgen's LVS. The board match was tuned again on its extracted netlist at tt, with the top cell's wire estimates on `rf` and `vstore` in the tuning deck, and became L = 97.12 nH, R = 18.31 ohm, C = 194.9 fF. C is 21.7 fF below the schematic tuning of attempt 4 (216.6 fF), for the extracted capacitance at `rf` and the 10 fF wire estimate there. The runs below are `signoff sim signoff/carvest.toml carrier --corner tt,ss_cold,ff_hot` on commit b3b7889, on the extracted multiplier and limiter and the regulator's schematic.

| Corner | Settled storage (V) | Rail before the gap (V) | Storage minimum in the gap (V) | Rail minimum (V) | Rail peak after the return (V) | Storage peak after the return (V) |
|---|---|---|---|---|---|---|
| tt | 2.795 | 1.1948 | 2.106 | 1.1797 | 1.2558 | 2.968 |
| ss_cold | 3.051 | 1.2161 | 2.451 | 1.2059 | 1.2654 | 3.238 |
| ff_hot | 2.451 | 1.1655 | 1.479 | 1.1430 | 1.2503 | 2.552 |

The `carrier_gap` row is met at every corner, by 27 mV at ff_hot. The drawn cell passes 0.97 uA back from 1.9 V of storage at ff_hot (dc, extracted), as attempt 4 did. As in attempt 4, the rail at ff_hot falls only to 1.159 V in the gap itself, and the minimum of 1.143 V lies in the loop's undershoot after the return, 1.5 us after it. At tt the minimum of 1.180 V lies at the end of the record, and at ss_cold 1.206 V likewise. The bench's keyed deck at ff_hot and tt, run again outside `signoff` with the record lengthened by 4 us to 10.89 us, shows no lower point: the rail recovers to 1.170 V at ff_hot and 1.196 V at tt by 10.5 us. The ss_cold deck was not lengthened.

The sense rows with the drawn cell (`signoff sim signoff/carvest.toml sense --corner tt,ss_cold,ff_hot` on commit ba03914) settle storage at the limiter's knee at every corner at -10 dBm and 2 uA (2.795, 3.051 and 2.451 V at tt, ss_cold and ff_hot), with the whole chain's rail at 1.1958, 1.2170 and 1.1661 V. The multiplier's stage nodes stay within 0.37 V of `vss` at +3 dBm, and the +3 dBm clamp keeps its margin (3.079 V at ss_cold). The rail and model benches and the mismatch samples have not been run with the drawn cell.
