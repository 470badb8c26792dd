# Rail peak on recovery from dropout

With storage settled at 1.3 V the rail is in dropout at ff_hot (1.12 V), the pull-up is in triode, and the first stage holds `d1` on its floor about 0.12 V below the working point. When storage then steps to 3.3 V, the pull-up returns to its full current at once while `xo` is still nearly off, and the gate and `d1` rise together through the Miller capacitor until `xo` catches up. With only the floor and the 25 fF edge capacitor, the rail peaked at 1.296 V at ff_hot with 2 uA (corner's trim code), against a limit of 1.284 V.

| Attempt | Dropout peak, ff_hot 2 uA | What else it did |
|---|---|---|
| floor fed with 50 nA instead of 25 nA | 1.21 V (untrimmed) | `xcl` leaked 10 nA into `d1` in regulation, the rail moved 25 mV, the trim codes became 3, 0 and 6, the loop's dc gain at tt fell from 58 to 44 dB and start-up at ss_cold took 51.3 us |
| floor fed with 37.5 nA | 1.22 V (untrimmed) | the same leak, rail 21 mV low at ff_hot |
| floor engaged by a replica of `xo` and a current comparator | 1.246 V | at ss_cold with storage at 1.6 V the pull-up is in triode, `xo` runs below the knee in regulation, and the rail peak on a 1.6 to 3.3 V step rose to 1.295 V |
| PMOS from the gate into `d1`, holding the gate below `vstore` | 1.296 V | it takes its current from the pull-up, so `xo` is just as starved |
| floor enabled by a skewed pair only while fb is low | 1.381 V | the pair has no headroom with storage at 1.27 V |
| 0.5 pF from the gate to the rail | 1.296 V | none, since the rail moves with the gate |
| 0.5 pF from the gate to `vss` | 1.259 V | phase margin 49 degrees at ff_hot, start-up 46.7 us at ss_cold |
| the same with the pull-up doubled | 1.33 V | the larger pull-up kicks harder |
| 0.25 pF from the gate to `vss` | 1.272 V | phase margin 54.5 degrees, start-up 41.6 us |

The design keeps the 25 nA floor and 0.25 pF from the gate to `vss`. With the longer first-stage mirror the ff_hot trim code is 2 and the peak is 1.259 V, the highest of the dropout case over the corners (storage bench, commit 026db31, schematic).
