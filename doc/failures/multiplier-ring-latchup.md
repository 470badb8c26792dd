# Latch-up rule inside the first diode's n-well ring

The first drawing of the odd pump put the first diode inside an n-well ring on `vss` with nothing else in the ring. Magic's full DRC then reported three violations of LU.2 (N-diff distance to P-tap must be under 15 um) on the diode's diffusion, although the p+ ring outside the well lay 3.9 to 5.4 um away. Magic grows the reach of each p+ tap in steps narrower than an n-well and stops it at every well, so a diffusion enclosed by a ring of well has no tap in reach, even though the substrate under the well is continuous. KLayout's deck reported nothing.

The fix is a p+ body tap on `vss` inside the ring, above the diode, strapped on metal1 to the ring's own tap. It lies 1.4 um from that n+ tap, against the 0.76 um that diff/tap.20 asks inside the thick-oxide region. Both DRCs and LVS pass with it (commit 934faae).
