# Model's multiplier law fitted at the clamp

The model bench fitted the law Voc = n(vi0 10^(P/20) - vd) from runs of the multiplier alone held at 0.8 and 1.0 of the whole chain's settled storage, which sits at the limiter's knee (2.5 to 3.1 V). Every open-circuit voltage was therefore extrapolated from the clamp, and the agreement row at -10 dBm compared two clamps. Once the multiplier became the five-stage odd pump, with the board match still tuned for the six-stage cell, those presets lay above the multiplier's open-circuit voltage at -14 and -8 dBm. `signoff sim signoff/carvest.toml model --schematic` at commit 59b802a then stopped at ss_cold ("open-circuit voltage does not rise with power"), and at tt it gave a law residual of 0.227 V and a whole-chain agreement of 26.5%.

The presets now step down from 2.2 V in 0.2 V steps at each power until two neighbouring presets bracket the storage at which the multiplier would hold 400 kohm, or are the top two where that storage lies above 2.2 V. Kept at -14, -8, -2 and +3 dBm, this gave at tt (schematic multiplier, the code of commit 7567a8d with those powers) a law residual of 0.456 V, 6.24% between model and transistors for the multiplier alone at -10 dBm into 400 kohm, 7.71% at -14 dBm, and 8.76% for the whole chain. At -2 and +3 dBm a preset under 2.2 V draws several times the load current, and the line's open-circuit voltage there falls far below a law that is straight in Vi, so the fit is pulled off at low power.

The law is now fitted at -14, -8, -6 and -4 dBm, where storage at the 400 kohm load lies near or under the ceiling, and powers at which the chain sits at the clamp are left out. At commit 7567a8d on the schematic multiplier the law residual is 0.131 to 0.136 V, the multiplier alone at -10 dBm agrees within 0.04 to 0.38%, -14 dBm at tt within 1.41%, and the whole chain within 1.08 to 1.70%. Unit tests in `tests/test_envelope.py` cover the ladder and the choice of its two presets.

## On the seven-stage cell

With the seven-stage cell drawn and the board tuned on it, the multiplier alone holds 400 kohm at about 2.55 V at -10 dBm, above a ladder that stops at 2.2 V, so the fit at -8, -6 and -4 dBm took the top two presets and extrapolated. Three fits were run through the model bench (`signoff sim signoff/carvest.toml model`, extracted multiplier and limiter, regulator schematic). The figure is the model's multiplier alone against the transistors at -10 dBm into 400 kohm (the project row `model_alone_agreement`, at most 5%):

| Attempt | Fitted powers (dBm) | Ladder top (V) | law_rms_v (V) | tt | ss_cold | ff_hot | locked agreement, worst |
|---|---|---|---|---|---|---|---|
| 1, commit 7567a8d merged with ae328ae | -14, -8, -6, -4 | 2.2 | 0.17 | 10.16% | 11.31% | 8.24% | 9.74% (ss_cold, missed) |
| 2 | -14, -12, -8, -6 | 3.0 | 0.22 to 0.26 | 7.42% | 8.26% | 6.18% | 3.11% |
| 3, committed | -13, -12, -8, -7 | 3.0 | 0.09 to 0.15 | 5.28% | 6.01% | 4.34% | 0.28% |

The law is straight in the amplitude with one Vd, while the open-circuit voltage of the held runs bends over with power, so the chord through the fitted powers lies below the transistors at -10 dBm, and the model reads 4 to 6% low there. Each attempt moved the fitted powers nearer -10 dBm and cut the error, and the locked whole-chain agreement, which sits at the limiter's knee, holds within 0.3% with the third. The row stays missed at tt and ss_cold and is listed in `signoff/pending`. A law with a term in the square of the amplitude, or an output resistance fitted on the held runs at each power instead of on the law, would be the next attempt. At -14 dBm at tt the third fit agrees within 4.0% (`model_alone_agreement_typical`, met).
