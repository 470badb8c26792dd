# Stage count made even by a clamp on vss

The specification's multiplier is the odd AC/DC charge pump of the UHF transponder supply (the source paper "A Novel Power Supply Solution of a Passive RFID Transponder", section 2.1), Vn = n(Vi - Vd) with n = 2k + 1. To keep the carrier's negative swing off every n+ junction, the first stage had been made a clamp: a series cap_mim_m3_1 from `rf` and native clamp devices from `vss` into `n1`. Each diode adds Vi - Vd only where it passes between a node held against `vss` and one coupled to `rf`, so a chain that starts at `vss` and ends on a storage node held against `vss` always has an even number of diodes. The clamped multiplier was n = 4 and later n = 6, and it no longer was the technique that the specification names.

The cause was a fix of one fault (the substrate injection at `rf`) taken at the cost of a requirement. The fix is the odd pump again: `rf` drives the first stacked pair, `n1` is held, even nodes couple to `rf` and storage is the last node, with n = 7. The injection at `rf` is now a property of the technique that is measured and bounded instead of removed. The sense bench prints `rf_min` and `isub_ua`, and an n-well ring on `vss` with a p+ ring round it surround the first diode in the layout (see the note on substrate injection at `rf`).
