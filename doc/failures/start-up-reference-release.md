# Start-up held back by the reference

At ss_cold the rail took 44.35 us to settle within 2% on the start-up ramp. Probes of the startup bench showed three parts. The kick release `xn6` (w=4, l=1) let go of the start-up once the core carried about a twentieth of its current, and the core then grew by itself for about 20 us. The vref branch (100 nA) then had to charge the amplifier's 1 pF reference filter, so `vref` rose at about 0.1 V/us and `vf` about 0.3 V behind it. Until `vf` passes about 0.85 V at ss the amplifier's input pair is starved, `d1` stays high, and `xo` holds the pass gate near 0.6 V.

`xn6` is now w=1, l=4, so `kick` holds until `nbias` is near its final value (at ss_cold it falls at 5 us with `nbias` at 0.94 V against 0.87 V settled). The startup bench gives 33.1 us at ss_cold, 26.2 us at tt and 20.2 us at ff_hot with 2 uA, against 44.35, 34.9 and 28.9 us before. A unit release (w=1, l=8) gave 31.2 us, but at ss_cold the step from a settled 1.3 V of storage then lifted the rail to 1.2842 V (storage_rise_dropout, at most 1.284 V), since `kick` rose with the edge and drove the core above its current. The fault `no_startup` still stops the core without `xn7`.

The filter's charge is what remains. The rail cannot settle before `vf` does, and the slew aid helps only once `vf` is high enough for its pair to conduct.
