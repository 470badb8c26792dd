# Power-good hysteresis cannot be symmetric about vref

A pgsense tap for a hysteresis of plus and minus 2.8% about `vref` was planned, placed at 1.0279/0.92 of the `fb` ratio. That tap would sit at 93.1 units of a 100-unit divider, inside the trim string, which starts at 92 units. At code -8 the nominal rail is 1.104 V and 92% of it is 1.016 V, so `pgsense` would have to reach 1.028 V while it cannot exceed the rail.

The tap must sit at or below the top of the fixed string, so the pgsense to fb ratio is at most 92/83.33 = 1.104. With the rising trip at 92% of the nominal rail, the comparator must rise at no more than 1.6% above `vref`. The tap is therefore placed at the top of the fixed string and the hysteresis is asymmetric, rising at +16 mV and, in this first cut, falling at -40 mV about `vref` (the falling trip was later moved to about -18 mV and then to about -29 mV, see the notes on power-good falling late on a brown-out and on the reference sagging at low storage). This tap position depends on the bottom count. If the real `vref` is higher than 1.00 V, the bottom count grows and both trip points move up (about 94.8% and 89.6% for 1.03 V), so the comparator ratios must be set again at that point.
