# Whole-chain run failing its first time step near the regulator's start

With the odd pump of five stacked pairs on its schematic and the six-stage cell's board, `sense` at tt, -12 dBm and 2 uA stopped after printing only `code`. Its eleventh run, with storage held at 1.0354 V, ended with "Timestep too small; initial timepoint" (`signoff sim signoff/carvest.toml sense --corner tt --schematic --at pin_dbm=-12 --at iload=2e-6` at commit 59b802a). Each chain run takes the regulator-alone state at its storage voltage as a `.nodeset`. There the regulator alone has not started (rail 0.07 V), and the operating point that ngspice found from that guess left the first step unsolvable. The same deck with `method=gear` failed the same way. Without the `.nodeset` line it ran, from an operating point whose rail was 0.86 V.

`carvest.chain.rf_run` now makes a run that fails with a too-small time step once more without the guide, and a second failure stops the bench with a plain reason that names the storage voltage. At commit 8efdfc8 the same point settled at 1.0354 V in 12 runs, two of them unguided (schematic).

The regulator's state in the chain is that of the operating point, and a run is too short to move it. Near the regulator's start the chain then carries a regulator that is on (rail 0.40 to 0.86 V from -16 to -12 dBm) where the regulator alone, ramped from 0 V, stays off (rail 0.07 V). This was not changed, see the note on a low storage in the sense bench.
