# A wide 5 V pfet does not mirror by its width

The slew aid's first cut mirrored a w=1, l=1 pfet_g5v0d10v5 diode into a w=8, l=1 copy, and at ss_cold it delivered 24 nA into the pass gate where 140 nA was meant. A dc sweep of the pair alone at ss and 0 C, with 16 nA into the diode and the copy's drain at 1 V, gave 22 nA out: 1.4 times for eight times the width. A w=16 copy of a w=2 diode gave 2.5 times, and w=16 with nf=8 gave 15.6 times. The kit's models for this device change strongly with width, so a ratio of widths is no ratio of currents.

The aid now repeats its w=2, l=1 diode eight times. Every other mirror in the regulator was already built from equal units (the pull-up's w=2, l=6 copies, the unit sinks on `nbias` and the comparator's w=1, l=1 loads).
