# Native clamp leakage against its forward drop

The clamp that keeps `n1` near `vss` was first sized from its drop at +3 dBm alone. With the limiter holding storage near 3.2 V, the clamp carries about 0.1 mA on average and 2 to 3.5 mA at the peak of each cycle, so its width sets how far `n1` falls below `vss` (400-cycle runs at tt, storage held at 3.3 V, schematic match of the first cut):

| Clamp width (um) | n1 minimum at +3 dBm (V) |
|---|---|
| 8 | -0.91 |
| 24 | -0.57 |
| 48 | -0.42 |
| 80 | -0.34 |
| 120 | -0.30 |

The same device conducts backwards on every positive half cycle with its gate on its lower terminal. A dc point of one w=10, l=0.9 native device at ff and 70 C with 2 V across it and 0 V of gate drive passes 30 uA, against 132 uA forward at 0.3 V. At -10 dBm, ff and 70 C, that leakage loads `rf` so heavily that a 120 um clamp lets the rf amplitude fall to 0.55 V and the storage below 1.8 V at 3.5 uA, and an 80 um clamp does the same at 0.74 V. A 40 um clamp keeps 0.89 V there and settles near 1.8 V at 3.5 uA. The length cannot grow past 0.9 um, the longest length that the native device's model accepts.

The clamp is therefore 40 um (four w=10 devices), which meets the sensitivity rows at every corner and leaves `n1` about 0.45 V below `vss` at the +3 dBm peak instead of the 0.3 V aimed at. At that forward bias the n+ junction of `n1` (about 20 um2) injects nanoamps into the substrate, against the several hundred microamps that the unclamped first diode injected.
