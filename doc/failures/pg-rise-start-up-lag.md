# Power-good rising late on the start-up ramp

With a 100 nA tail, 5.4 units of `xm7` and a 20 nA pull-up on `od`, power-good rose at 96.8% of the settled rail at tt and at 97.6% at ss_cold on the 0 to 1.8 V start-up ramp. Over 5 fixed-seed mismatch samples it rose at up to 98.7% at ss_cold. A storage ramp of 5 mV/us, added to the startup bench for this, put the comparator's own rising trip at 93.0% of the rail at every corner, so 4 to 5 points came from delay.

Near the trip the rail climbs about 4% of its value each microsecond. Probed at tt, `da` took 0.6 us from the trip to the latch's flip, the output stage then swung `gate` through 1.2 V in 0.45 us with about 20 nA, and the 20 nA pull-up lifted `od` to the buffer's threshold in another 0.35 us. Faster start-up makes the lag worth more, since the rail climbs faster at the trip.

The tail is now 8 unit sinks (200 nA, 100 nA more quiescent current), `xm8` and `xm9` are one unit each, `xm12` is a small device, and the `od` pull-up is about four times the reference. That pull-up carries current only while `pg` is low, so regulation does not pay for it. Two units of `xm7` were removed, which moves the rising trip from 93.0% to about 91% on the slow ramp. The startup bench then reads 91.8 to 93.3% on the start-up ramp and 90.3 to 91.1% on the slow ramp at the three corners, and 5 samples at each corner stay below 94.9% and 92.7%. The falling trip stays at 86.7 to 87.9%. Removing a third unit brought the start-up reading below 90% in some samples, where the bench no longer counts power-good as having waited for the rail.
