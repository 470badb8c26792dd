# Free runs at the limiter's knee still moving after 400 cycles

Every -10 and +3 dBm point of the whole chain settles on the limiter's knee. The plan took such a point to be settled by one free run, since the storage time constant there is well under the 100-cycle window: the output resistance that `sense` printed at tt and at +3 dBm in the CI run of commit 46be0df, 0.24 to 0.45 kohm, gives 5 to 9 ns on 20 pF. Yet the free run that `sense` makes from the held zero still moves in its last window. The sense bench prints the held zero (`vmult`), the free run's mean storage over its last 100 cycles (`chain_vstore`) and that mean's change from the window before (`chain_drift_mv`); in the CI run of commit 99b8172 (extracted multiplier and limiter) they were:

| Point | vmult (V) | chain_vstore (V) | chain_drift_mv |
|---|---|---|---|
| tt, -10 dBm, 2 uA | 2.79429 | 2.79628 | +3.83 |
| ss_cold, -10 dBm, 2 uA | 3.04833 | 3.04468 | +2.56 |
| ff_hot, -10 dBm, 2 uA | 2.45952 | 2.46233 | +2.44 |
| tt, +3 dBm, 0 uA | 2.81180 | 2.80971 | -2.99 |
| ss_cold, +3 dBm, 0 uA | 3.06456 | 3.06211 | -5.00 |
| ff_hot, +3 dBm, 0 uA | 2.48179 | 2.48046 | -1.31 |

Read in 25-cycle windows, the storage trace that the free run writes at tt and +3 dBm (`rf_final.txt` in the sense folder of the CI run of 46be0df) swings about 5 mV either side of its mean with a period of about 300 cycles (3 MHz), decaying over microseconds, and at -10 dBm it walks 10 mV over the run. The limiter's shunt is driven from two nodes on megohms (the stack's gate on 12 Mohm with 0.2 pF from storage, and the drive on 6 Mohm), so its loop with storage is the likely source; the runs did not save those nodes. A free run's mean therefore lies 1.3 to 3.7 mV from the held zero, more than the 2 mV by which a storage row may move, so no point is settled by a free run alone.

The search stays on held runs. Its first preset is the settled storage of the same corner, power and load from that CI run (`carvest.chain.CHAIN_SETTLED`), and its first step is 5 mV (`carvest.chain.KNEE_STEP`) in place of 0.1 V, which had landed far up the knee and was halved back in four runs. The final free run is made only in `sense`, which reads the whole chain from it, and `sense` prints its last window's drift as `chain_drift_mv`. With `signoff sim signoff/carvest.toml sense --corner tt` each point took four runs where it had taken seven, and the settled storage moved by 0.1 to 0.5 mV.

The output resistance that `sense` prints at the knee is the slope of the held runs within 60 mV of the zero, so it follows where those runs lie. They now lie from 30 mV below the zero to 5 mV above it, and `rout_kohm` reads 0.9 to 13.8 kohm at -10 and +3 dBm where the search before, with runs up to 50 mV up the steep side, read 0.24 to 41 kohm (CI runs of commits 99b8172 and 46be0df). No row reads it. The rails fed through the fitted source did not move by more than 0.01 mV, and the first-order `vmult_isub` moved by -0.37 to +0.65 V.
