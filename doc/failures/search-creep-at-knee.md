# Settling search creeping along the limiter's knee

With the clamp-stage multiplier and the fast limiter, `sense` at ss_cold, -10 dBm and 2 uA ran out of its 12 runs. Storage there settles on the limiter's knee: the net current into storage was +1.17 uA at 3.1135 V and -34.9 uA at 3.15 V. The bracket was under 50 mV wide, so it was no longer halved, and each interpolated preset landed a few millivolts above the flat end (3.0972, 3.1069, 3.1135 V). At ff_hot, where storage settles at 2.11 V below the knee, a search started at 2.6 V crept down the knee's steep side by secant steps of 10 to 40 mV and also ran out of runs (`carrier` bench, commit 98217c0).

Two changes were made to `carvest.measure.secant_preset`. A bracketed guess within a quarter of the bracket's width from either end is replaced by the bracket's midpoint, and before the zero is bracketed a step is never shorter than the first step (0.1 V). The first preset now comes from a table of settled outputs by process corner and input power (`carvest.chain.SETTLED`), taken from the sense, rail and carrier benches. Unit tests in `tests/test_measure.py` run the search on both knee shapes. In the CI run of commit c5bd2ee every `sense` search settled in 6 to 8 runs.
