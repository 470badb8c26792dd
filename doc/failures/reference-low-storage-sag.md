# Reference sagging at low storage on a brown-out

On the start-up testbench's storage ramp-down (1.8 V to 0.8 V at 5 mV/us) power-good falls when the rail, which is then in dropout, reaches the falling trip. With no load that happens at a storage voltage of 1.19 V at tt, 1.30 V at ss_cold and 1.06 V at ff_hot (about 70 mV higher at 2 uA). There `vref` had fallen by 14.5, 9.9 and 24.7 mV from its value at 1.8 V. The comparator's falling trip had therefore been placed only about 19 mV below `vref`, so with storage held high and the rail pulled down by its load, power-good fell at 88.6% to 88.8% of the rail instead of 87%.

Half of the sag was not static. Held at a fixed storage voltage, `vref` at ff_hot and 1.1 V was 8 mV higher than on the 5 mV/us ramp, and a ten times slower ramp removed the difference. The static part came from the core current, which fell by 3% at ff_hot and 9% at tt at 1.1 V of storage, and from the vref branch's mirror device, which has only `vstore - vref` (about 0.11 V at ff_hot at the fall) across it once its cascode is squeezed into the linear region.

## Attempts

1. The boost switch `xbs` was moved above the four boost sinks. Below them it left the node `boost` floating while `kick` was low, and that node (some 50 fF of sink gate and junction capacitance) discharged into `pg` as storage fell. The extra current into the diode side of the mirror lowered the core current by about 2% at 5 mV/us. With the switch on top, `boost` rests at vss. Kept. The rail now settles 3.4 to 4.8 us later on the 1.8 V start-up ramp, because the reference starts later with the boost current passing through the switch as a follower. A wider (w=4) or longer (l=4) switch made it slower still.
2. The mirror devices on `pg` (xp1, xp2 and the four vref devices) were made four times wider (w=16, l=4), which lowers their source-gate voltage by about 50 mV and leaves xn2 that much more drain voltage. Static sag at 1.1 V fell from 16.5 to 9.2 mV at tt and from 8.3 to 6.4 mV at ff_hot, and at the fall the sag was 1 to 4 mV smaller than with the first change alone. It was dropped because the larger gates on `pg` lag a 0 to 3.3 V storage ramp in 1 us: `vref` peaked at 1.41 to 1.45 V and the rail at 1.56 to 1.70 V, against 1.41 to 1.43 V before and 1.30 to 1.35 V with the first change alone. Twice the width (w=8) gave 1.34 to 1.40 V at ss_cold and ff_hot and only 2.4 mV less static sag at 1.05 V at ff_hot. Raising the beta-multiplier ratio from 4 to 16 with twice the resistor cut the sag above 1.3 V by about a third but made the knee worse (20.9 mV at tt and 1.1 V), so it was dropped too.
3. On top of the wider mirror, two steps aimed at ff_hot gave little. A mirror another two or four times wider lowered the static sag at 1.05 V only from 10.2 to 9.1 or 8.5 mV. A longer xn2 (w=2, l=16, for less drain-induced barrier lowering) gave 8.8 mV but moved `vref` itself by +7 mV at tt, +17 mV at ss_cold and -5.5 mV at ff_hot, because xn2 no longer matches xn1. Both were dropped.

At ff_hot the limit is the headroom itself. At the fall, storage is only 0.11 to 0.13 V above `vref`, about 4 thermal voltages at 70 C, and one subthreshold pmos needs that much to stay saturated, so no pmos source, cascoded or not, can hold `vref` there within a few millivolts. On the 5 mV/us ramp the sag is still 3 to 4 mV more than the static one. That part is still capacitive, and its source was not found.

| Corner, load | Sag where the rail leaves the band, before / after (mV) | Sag at the fall, before / after (mV) |
|---|---|---|
| tt, 0 uA | 7.5 / 5.5 | 14.5 / 9.5 |
| tt, 2 uA | 5.3 / 4.1 | 7.8 / 6.2 |
| ss_cold, 0 uA | 7.9 / 5.6 | 9.9 / 7.1 |
| ss_cold, 2 uA | 5.3 / 4.2 | 6.4 / 5.0 |
| ff_hot, 0 uA | 7.8 / 6.3 | 24.7 / 17.1 |
| ff_hot, 2 uA | 5.8 / 4.8 | 13.3 / 9.9 |

The rail leaves the band (1.116 V) at a storage voltage of 1.20 to 1.40 V, and the fall is at 1.06 to 1.36 V.

## Falling trip

With the first change in place, xm6 in the comparator was raised from 2.4 to 3.2 load units, which places the static falling trip about 29 mV below `vref`. The trips were measured two ways: on the start-up testbench, and on a testbench that holds storage at the corner's vdd (or 1.6 V) through 1 ohm and pulls the rail down at 2 mV/us by a sink that conducts only above a falling 1.4 to 0.9 V ramp, then releases it at the same rate. All figures are schematic, in percent of the rail before the fall.

| Corner, load | Held, before (rise / fall) | Held, after (rise / fall) | Start-up testbench fall, before | Start-up testbench fall, after |
|---|---|---|---|---|
| tt, 0 uA | 92.7 / 88.7 | 92.8 / 87.8 | 87.2 | 86.7 |
| tt, 2 uA | 92.7 / 88.7 | 92.8 / 87.8 | 87.7 | 86.9 |
| ss_cold, 0 uA | 92.6 / 88.8 | 92.6 / 88.0 | 87.6 | 87.0 |
| ss_cold, 2 uA | 92.6 / 88.8 | 92.6 / 88.0 | 87.9 | 87.2 |
| ff_hot, 0 uA | 92.9 / 88.6 | 93.0 / 87.6 | 86.1 | 85.6 |
| ff_hot, 2 uA | 92.9 / 88.6 | 93.0 / 87.6 | 86.8 | 86.5 |

Holding storage at 1.6 V instead of the corner's vdd moves the held trips by less than 0.05%. The falling trip was not placed at exactly 87% with storage held. At 3.4 load units it falls at 86.8% to 87.5% held, but the brown-out then falls about 1% lower, and with the wider mirror the lowest of five fixed-seed mismatch samples at tt was already 84.2%, at the edge of the start-up testbench's 84% to 90% window. At 3.2 units the lowest sample at tt is 85.2%.
