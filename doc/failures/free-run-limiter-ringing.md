# Free runs at the limiter's knee still moving after 400 cycles

Every -10 and +3 dBm point of the whole chain settles on the limiter's knee. The plan took such a point to be settled by one free run, since the storage time constant there is well under the 100-cycle window. The local output resistance at the zero, from the held runs nearest it, is about 2.7 kohm at tt, -10 dBm and 2 uA, and 0.3 to 0.4 kohm at +3 dBm (54 ns and 6 to 8 ns on 20 pF). Yet each free run that `sense` makes from the held zero still moved by 1.2 to 4.9 mV in its last window (CI run of commit 46be0df, extracted multiplier and limiter):

| Point | Held zero (V) | Free run's mean (V) | Last window's drift (mV) |
|---|---|---|---|
| tt, -10 dBm, 2 uA | 2.7938 | 2.7969 | +3.7 |
| ss_cold, -10 dBm, 2 uA | 3.0480 | 3.0449 | +2.6 |
| ff_hot, -10 dBm, 2 uA | 2.4594 | 2.4624 | +2.3 |
| tt, +3 dBm, 0 uA | 2.8117 | 2.8098 | -2.7 |
| ss_cold, +3 dBm, 0 uA | 3.0645 | 3.0621 | -4.9 |
| ff_hot, +3 dBm, 0 uA | 2.4817 | 2.4805 | -1.2 |

At tt and +3 dBm the storage of the free run swings about 5 mV either side of its mean with a period of about 300 cycles (3 MHz), decaying over microseconds. At -10 dBm it walks 10 mV over the run. The limiter's shunt is driven from two nodes on megohms (the stack's gate on 12 Mohm with 0.2 pF from storage, and the drive on 6 Mohm), so its loop with storage is the likely source; the runs did not save those nodes. A free run's mean therefore lies 1.2 to 3.1 mV from the held zero, more than the 2 mV by which a storage row may move, so no point is settled by a free run alone.

The search stays on held runs. Its first preset is the settled storage of the same corner, power and load from that CI run (`carvest.chain.CHAIN_SETTLED`), and its first step is 5 mV (`carvest.chain.KNEE_STEP`) in place of 0.1 V, which had landed far up the knee and was halved back in four runs. The final free run is made only in `sense`, which reads the whole chain from it, and `sense` prints its last window's drift as `chain_drift_mv`. With `signoff sim signoff/carvest.toml sense --corner tt` each point took four runs where it had taken seven, and the settled storage moved by 0.1 to 0.5 mV.

The output resistance that `sense` prints at the knee is the slope of the held runs within 60 mV of the zero, so it follows where those runs lie. They now lie from 30 mV below the zero to 5 mV above it, and `rout_kohm` reads 0.9 to 13.8 kohm at -10 and +3 dBm where the search before, with runs up to 50 mV up the steep side, read 0.24 to 41 kohm (CI runs of commits 99b8172 and 46be0df). No row reads it. The rails fed through the fitted source did not move by more than 0.01 mV, and the first-order `vmult_isub` moved by -0.37 to +0.65 V.
