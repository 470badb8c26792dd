# Native clamp leakage against its forward drop

The clamp was removed when the multiplier returned to the odd pump (see the note on the stage count's parity), and this note is kept as the record of how it was sized.

The clamp that keeps `n1` near `vss` was first sized from its drop at +3 dBm alone. With the limiter holding storage near 3.2 V, the clamp carries about 0.1 mA on average and 2 to 3.5 mA at the peak of each cycle, so its width sets how far `n1` falls below `vss` (400-cycle runs at tt, storage held at 3.3 V, schematic match of the first cut):

| Clamp width (um) | n1 minimum at +3 dBm (V) |
|---|---|
| 8 | -0.91 |
| 24 | -0.57 |
| 48 | -0.42 |
| 80 | -0.34 |
| 120 | -0.30 |

The same device conducts backwards on every positive half cycle with its gate on its lower terminal. A dc point of one w=10, l=0.9 native device at ff and 70 C with 2 V across it and 0 V of gate drive passes 30 uA, against 132 uA forward at 0.3 V. At -10 dBm, ff and 70 C, that leakage loads `rf` so heavily that a 120 um clamp lets the rf amplitude fall to 0.55 V and the storage below 1.8 V at 3.5 uA, and an 80 um clamp does the same at 0.74 V. A 40 um clamp keeps 0.89 V there and settles near 1.8 V at 3.5 uA. The length cannot grow past 0.9 um, the longest length that the native device's model accepts.

A first cut used a 40 um clamp (four w=10 devices). It met the sensitivity rows at every corner, with the extracted multiplier alone giving 1.757 V into 400 kohm at ff and 70 C, but left `n1` 0.44 to 0.45 V below `vss` at the +3 dBm peak.

Two native devices in series with both gates on `vss` behave as one device of 1.8 um channel, which the model cannot give in one instance. Its reverse leakage falls by more than its forward current does, so a wider stacked clamp costs less at -10 dBm. Each stacked clamp was run with its own L-match tuned at tt (multiplier alone, schematic, 400 kohm at -10 dBm for ff and 70 C, storage held at 3.3 V at +3 dBm for ss and 0 C):

| Clamp | output at ff, 70 C (V) | n1 minimum at ss, 0 C, +3 dBm (V) |
|---|---|---|
| 40 um single | 1.76 (extracted) | -0.445 |
| 8 stacked pairs of 10 um | 2.00 | -0.40 |
| 12 stacked pairs of 10 um | 1.68 | -0.34 |

Three stacked devices (14 units) lose the output at ff and 70 C again, because the clamp's capacitance at `n1` detunes the match. The clamp is now eight stacked pairs, which gains on both counts but still leaves `n1` about 0.4 V below `vss` at the +3 dBm peak instead of the 0.3 V aimed at. The junction current at 0.4 V of forward bias is not simulated (ngspice returns it to the body pin), but it is many decades below that at the 1.1 to 1.6 V which the unclamped first diode saw.
