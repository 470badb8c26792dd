# Slew aid limit cycle at ff and 70 C

With the slew aid device at w=1, l=2 (about 1 uA), the regulator at ff and 70 C with no load went into a relaxation cycle after the start-up overshoot. The rail swung between 1.0 and 1.46 V with a period of about 15 us and never settled.

While the rail sat above its target, the output sinks pulled the pass gate down to vss. When the rail finally sagged through its target, the gate had to climb more than 1 V, the aid fired, and the rail passed its target again before the aid and the first stage could turn around.

The aid device was made w=1, l=8, and every corner then settled. That aid left with the amplifier's redesign. The present aid copies a tail from `nbias` into the pass gate, at most eight units (about 200 nA), and only while `fb` is about 75 mV below `vref`, so it is off once the rail passes about 92% of its target. With it in place the startup bench settles at every corner and in every mismatch sample of the project's rows.
