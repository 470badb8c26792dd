# Rail overshoot from the amplifier's start-up parts

On a 0 to 1.8 V storage ramp in 1 us the rail rose 270 to 420 mV above its final value and, with no load, took more than 60 us to come back. A 0 to 3.3 V ramp lifted the rail to 1.65 V. Removing the reference overshoot alone did not help, because the amplifier overshoots by itself.

The slew aid took its turn-off signal from a 4x copy of the inn-side current, read on the mirror node `m`. While vref was still low both inputs were below threshold and `m` carried nothing, so the aid fired at full strength before there was anything to regulate to. Once fb passed vref, `m` still had to swing about 0.6 V on roughly 0.14 pF of mirror gates at a few nA, so the aid kept lifting the gate for 1 to 4 us. Simply strengthening the aid made this worse (200 mV overshoot at tt), and a pmos aid sized by a width ratio gave about a fifth of the expected current, because narrow and wide g5v0d10v5 pmos devices bin differently. The gate hold pulled the gate to vss against an output stage that was fully on, which cost about 13 uA.

The aid is now a second input pair on its own 100 nA tail, skewed 8:1 towards inn, whose inp device sinks from `d1`. Far below balance it doubles the current that slews the gate through the Miller capacitor. It fades over the last 100 mV of fb, carries nothing while vref is low, and has no slow node to discharge. A matching device on the inn side returns its small share at balance to `m`, so the loop has no offset. The fast pull-down takes its trip from its own pair skewed the other way instead of from `m`, because the extra `m` current left it half on at ff and 3.3 V and moved the crossing to 1 MHz. The gate hold now lifts `d1` through a native follower, so the output stage is off while nbias is invalid, and its capacitor is smaller so that it lets go as soon as nbias settles. The reference keeps the separate vref cascode bias `pv` and the weak start-up pull `xn7` with the boost sinks.

| Check (every corner, 0 and 2 uA) | Result |
|---|---|
| 1.8 V ramp, overshoot | 1 to 11 mV |
| 1.8 V ramp, within 2 % | 17.2 to 23.0 us |
| 3.3 V ramp, rail peak | 1.39 to 1.43 V |
| Phase margin, crossing | 66 to 87 degrees, 67 to 150 kHz |
| Quiescent at tt, 1.6 to 3.3 V | 0.88 to 0.91 uA |

A storage step from 1.6 to 3.3 V in 5 us still lifts the rail to 1.44 to 1.60 V. The Miller output stage is referenced to vstore, so the gate follows a fast vstore edge almost one for one. In addition, vref rises about 40 mV during the edge. This is not fixed.
