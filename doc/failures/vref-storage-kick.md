# Reference output jump on a fast storage edge

With storage stepped from 1.6 to 3.3 V in 1 us through 10 kohm, `vref` rose from 0.989 to 1.141 V at tt and took several microseconds to return. `nbias` rose by about 35 mV during the edge, and every mirror of the core carried up to twice its current, so the jump is the reference's own and not the amplifier's. Once the amplifier no longer let the gate follow storage, this jump was most of the remaining rail peak (1.32 V at tt, 2 uA).

Three changes inside the reference were tried first.

| Attempt | vref peak above its settled value (tt, 2 uA) |
|---|---|
| none | 152 mV |
| MIM from `vstore` to the mirror gate `pg` (0.2 pF) and to the cascode gates `pc` and `pv` (50 fF each) | 114 mV |
| the four start-up boost sinks removed (a test only) | 127 mV |
| 300 fF more on `nbias` (a test only) | 145 mV, and the reference no longer started within 100 us |

None is enough on its own, so the reference is unchanged and the amplifier filters its own input (3 Mohm and 1 pF, about 3 us). The same filter at the reference's output also served, but then the comparator saw the filtered `vref` too. The rail tracks `vref` during start-up, so at ff_hot power-good rose with the rail at 89% of its final value and the startup bench gave no `t_pg_us`. The comparator therefore keeps the raw `vref`. Power-good stayed high through every storage case of the storage bench at every corner.

The jump is not fixed. It still reaches the comparator, and any later block that takes `vref` directly will see it.
