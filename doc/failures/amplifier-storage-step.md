# Rail following storage through the amplifier's output stage

The first amplifier ended in a PMOS common source from `vstore` whose gate `d1` was held by the Miller capacitor, and the loop could move `d1` only at about 0.1 V/us. The pass gate therefore followed storage both ways. At tt the regulator alone reached 1.876 V on a 1.6 to 3.3 V step with a 1 us edge and 1.391 V on a 0 to 3.3 V ramp, and with 2 uA of load the rail sagged to 0.980 V while storage fell from 3.3 to 1.6 V at 0.15 V/us, so power-good dropped for the whole fall.

The second stage is now an NMOS common source (`xo`) against a pull-up of four PMOS units mirrored from a bias diode on `vstore` (`xl0` to `xl3`, 100 nA). The current that lifts the gate is set by `nbias`, so a storage edge no longer drags the gate with it. The pull-up is larger than the 50 nA tail, so `d1` stays in its working range while the gate slews at start-up and no separate slew aid is needed. The gate hold keeps `xh3` on the gate until `nbias` is valid, and it no longer lifts `d1`. Four smaller changes came out of the storage benches.

| Change | Why |
|---|---|
| RC filter (3 Mohm, 1 pF) on the amplifier's `vref` input | `vref` itself jumps by about 150 mV on a 1.7 V/us storage edge (see `vref-storage-kick.md`) |
| 25 fF from `vstore` to `d1` | the pass device's drain overlap and the pull-up kick the gate on a rising edge, and this turns `xo` on at once |
| 0.25 pF from the gate to `vss` | absorbs what is left of the kick, mostly after dropout (see `amplifier-dropout-kick.md`) |
| floor on `d1` (`xcl` against the diodes `xr2` and `xr1`) | in dropout `d1` would otherwise fall to the tail and the gate would overshoot by that swing on recovery |
| first-stage mirror at l = 6 | `d1` no longer follows `vstore`, so the mirror's output device saw the whole supply swing and the rail moved 15 mV from 1.6 to 3.3 V at tt. It now moves 3.5 mV |

The storage bench runs each case at the corner's trim code (tt 0, ss_cold -2, ff_hot 2) at commit 026db31, schematic.

| Row | Limit | tt 0 / 2 uA | ss_cold 0 / 2 uA | ff_hot 0 / 2 uA |
|---|---|---|---|---|
| Rail peak, 1.6 to 3.3 V step | at most 1.284 V | 1.224 / 1.234 | 1.241 / 1.260 | 1.200 / 1.209 |
| Rail peak, 1.3 to 3.3 V step (dropout) | at most 1.284 V | 1.195 / 1.195 | 1.217 / 1.217 | 1.227 / 1.259 |
| Rail minimum, 3.3 to 1.6 V at 0.15 V/us | at least 1.116 V | 1.180 / 1.181 | 1.202 / 1.204 | 1.149 / 1.149 |
| Rail peak, 0 to 3.3 V in 1 us | at most 1.284 V | 1.195 / 1.195 | 1.217 / 1.217 | 1.165 / 1.165 |

The current-source pull-up needs about 4 UT across it to stay saturated. At ss_cold with storage at 1.6 V and 2 uA the untrimmed rail (1.245 V) leaves only about 30 mV, so the loop's dc gain there falls to 19 dB against 45 dB with the old output stage. The rail still regulates, and the trimmed rail leaves more room. Start-up to 2% on the 0 to 1.8 V ramp now takes 30.6 to 40.9 us (17.2 to 23.2 us before), since the gate slews at the tail current over the Miller capacitor and the amplifier follows the filtered `vref`.

The loop bench by double injection gives a phase margin of 53.9 degrees at ff_hot with no load, the lowest over the corners and loads (56.2 at tt, 58.9 at ss_cold), and the quiescent current at tt is 0.83 to 0.87 uA from 1.6 to 3.3 V.

The rail bench at tt (commit c9f4cbe, drawn multiplier and limiter) gives a rail error of 0.39% after trim and 0.1 mV of line regulation, against 0.24% and 0.05 mV with the first amplifier on the same bench before the multiplier was drawn.
