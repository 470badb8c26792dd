# Slew aid limit cycle at ff and 70 C

With the slew aid device at w=1, l=2 (about 1 uA), the regulator at ff and 70 C with no load went into a relaxation cycle after the start-up overshoot. The rail swung between 1.0 and 1.46 V with a period of about 15 us and never settled.

While the rail sat above its target, the output sinks pulled the pass gate down to vss. When the rail finally sagged through its target, the gate had to climb more than 1 V, the aid fired, and the rail passed its target again before the aid and the first stage could turn around.

The aid device is now w=1, l=8. Every corner settles after the start-up overshoot, and the aid stays off in regulation. The cycle depends on the size of the overshoot, so it must be checked again once the reference overshoot is removed.
