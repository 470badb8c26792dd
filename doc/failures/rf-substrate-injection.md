# Substrate injection at rf

The first multiplier drove its first diode from `rf` directly, so the diode's n+ drain was `rf` itself. `rf` swings 1.1 V (-10 dBm) to 1.6 V (+3 dBm) below `vss`, so that junction was forward biased on every negative half cycle. At +3 dBm `rf` absorbed about 0.9 mW while storage received about 60 uW, and most of the difference was electrons injected into the substrate beside the regulator's nanoamp branches. No bench saw it, because ngspice returns that current to the body pin and the extraction has no substrate.

The first stage then became a clamp: a cap_mim_m3_1 in series from `rf` to `n1` and native clamp devices from `vss` to `n1`. No n+ junction connected to `rf`, and `n1` stayed within a few hundred millivolts of `vss` (see the note on the clamp's leakage). The sense bench prints `nplus_min`, the lowest voltage of any stage node over the last 100 cycles of its final run.

With the clamp the multiplier no longer limits its own input, so at +3 dBm the storage receives several hundred microwatts and the limiter, not the substrate, absorbs them.

The clamp made the stage count even, against the odd-stage multiplier of the specification, so the multiplier is again the odd pump of the source paper and `rf` again drives the first diode's drain. The injection is now bounded and collected rather than removed. In the layout the first diode sits inside an n-well ring tied to `vss` and a p+ ring on `vss`, both inside the block's p+ guard ring, and the n-well ring on `vstore` lies only outside all of them. An n-well on `vstore` next to the first diode would collect the injected electrons from storage, where no bench sees the current.
