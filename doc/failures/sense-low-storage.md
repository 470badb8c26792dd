# Sense stopping at a low storage

Near the regulator's start, storage at about 1.2 to 1.3 V, the regulator's draw changes steeply with storage. The source fitted for the rail is the tangent of the multiplier's and limiter's own current at the settled output, which is the chain's net current with the regulator-alone draw added back at each run's storage. Where that draw steps between runs a few millivolts apart, the tangent can have no positive resistance, or its open-circuit voltage can lie below the settled output, and `carvest.chain.fitted_source` raises. `sense` then stopped after `vmult`, with no rail, whole-chain or stretch figure (design review, review of the signed-off design, case 26).

Two things changed in the bench. Every figure of the search and of its last whole-chain run (`vmult`, `rout_kohm`, `chain_vstore`, `chain_rail`, `chain_pg`, `lv_gate_max`, `rf_min`, `isub_ua`, `vmult_isub`) is printed before the fitted source is made, and `vmult` is printed before that last run starts. The rail's source is then found by `carvest.chain.rail_source`, which falls back from the tangent over 80 mV to a line over 0.3 V of runs and then to the settled output behind the chain's own output resistance, and prints which as `rail_method` (0, 1 or 2). Unit tests step the regulator-alone draw from 0.15 to 2.8 uA 10 mV above the settled point.

The sweep of the sense bench at tt from -20 to +3 dBm (schematic, commit 8efdfc8, the six-stage cell's board) gave every figure at every power, all with `rail_method = 0`. Storage there passes the regulator's start between -12 and -10 dBm (1.035 and 1.348 V), so no point of that sweep sits on the step.

Open: below the regulator's start the chain's own regulator is that of the operating point, on, while the regulator alone is off. At -14 dBm `chain_rail` is 0.684 V and `rail` 0.069 V, and the chain draws the load from a rail that the regulator alone never reaches.
