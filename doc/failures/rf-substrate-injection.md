# Substrate injection at rf

The first multiplier drove its first diode from `rf` directly, so the diode's n+ drain was `rf` itself. `rf` swings 1.1 V (-10 dBm) to 1.6 V (+3 dBm) below `vss`, so that junction was forward biased on every negative half cycle. At +3 dBm `rf` absorbed about 0.9 mW while storage received about 60 uW, and most of the difference was electrons injected into the substrate beside the regulator's nanoamp branches. No bench saw it, because ngspice returns that current to the body pin and the extraction has no substrate.

The first stage is now a clamp: a cap_mim_m3_1 in series from `rf` to `n1` and native clamp devices from `vss` to `n1`. No n+ junction connects to `rf`, and `n1` stays within a few hundred millivolts of `vss` (see the note on the clamp's leakage). The sense bench prints `nplus_min`, the lowest voltage of any stage node over the last 100 cycles of its final run. The layout surrounds the multiplier with a p+ guard ring on `vss` and an n-well ring on `vstore`.

With the clamp the multiplier no longer limits its own input, so at +3 dBm the storage receives several hundred microwatts and the limiter, not the substrate, absorbs them.
