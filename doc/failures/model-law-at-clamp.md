# Model's multiplier law fitted at the clamp

The model bench fitted the law Voc = n(vi0 10^(P/20) - vd) from runs of the multiplier alone held at 0.8 and 1.0 of the whole chain's settled storage, which sits at the limiter's knee (2.5 to 3.1 V). Every open-circuit voltage was therefore extrapolated from the clamp, and the agreement row at -10 dBm compared two clamps. Once the multiplier became the five-stage odd pump, with the board match still tuned for the six-stage cell, those presets lay above the multiplier's open-circuit voltage at -14 and -8 dBm. `signoff sim signoff/carvest.toml model --schematic` at commit 59b802a then stopped at ss_cold ("open-circuit voltage does not rise with power"), and at tt it gave a law residual of 0.227 V and a whole-chain agreement of 26.5%.

The presets now step down from 2.2 V in 0.2 V steps at each power until two neighbouring presets bracket the storage at which the multiplier would hold 400 kohm, or are the top two where that storage lies above 2.2 V. Kept at -14, -8, -2 and +3 dBm, this gave at tt (schematic multiplier, the code of commit 7567a8d with those powers) a law residual of 0.456 V, 6.24% between model and transistors for the multiplier alone at -10 dBm into 400 kohm, 7.71% at -14 dBm, and 8.76% for the whole chain. At -2 and +3 dBm a preset under 2.2 V draws several times the load current, and the line's open-circuit voltage there falls far below a law that is straight in Vi, so the fit is pulled off at low power.

The law is now fitted at -14, -8, -6 and -4 dBm, where storage at the 400 kohm load lies near or under the ceiling, and powers at which the chain sits at the clamp are left out. At commit 7567a8d on the schematic multiplier the law residual is 0.131 to 0.136 V, the multiplier alone at -10 dBm agrees within 0.04 to 0.38%, -14 dBm at tt within 1.41%, and the whole chain within 1.08 to 1.70%. Unit tests in `tests/test_envelope.py` cover the ladder and the choice of its two presets.
