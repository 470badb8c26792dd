# Limiter overload at ss and 0 C after the clamp stage

With the clamp stage, `sense` at ss_cold, +3 dBm and no load settles the storage at 3.374 V with a 40 um clamp (schematic, commit bb339c2) and at 3.370 V with the stacked clamp (commit b90be5f), above the 3.3 V limit. The earlier chain settled at 3.21 V there.

The unclamped chain limited itself: its first diode's n+ drain at `rf` conducted into the substrate on every negative half cycle, so at +3 dBm most of the absorbed power never reached the storage (about 60 uW did). With the clamp that path is gone. The extracted multiplier alone with the 40 um clamp, with the storage held at 3.3 V at ss, 0 C and +3 dBm, delivers 140 uA (132 uA at tt with the storage at 3.15 V), and the stacked clamp's schematic 135 uA. The limiter's shunt sinks about 67 uA at 3.3 V at ss, 0 C, so the storage rises until the shunt takes the whole current.

The multiplier cannot shed this current without weakening it at -10 dBm, since the board match is set at the sensitivity point and the clamp must not inject into the substrate. The limiter must sink at least 140 uA at 3.3 V at ss, 0 C. This is not fixed in the multiplier.

The limiter was changed instead: its shunt is now 12 um of pfet_g5v0d10v5, about 0.8 mA at 3.3 V at ss and 0 C, with a wider trip device and a larger feed-forward for the faster rise (see the note on the limiter's overshoot on a carrier return). `sense` at ss_cold, +3 dBm and no load then settles at 3.084 V on the extracted multiplier and limiter (`signoff sim signoff/carvest.toml sense --corner ss_cold` at commit 2fc3fe8).
