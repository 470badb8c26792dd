# Sense over input power

Written by `make sweep-sense` (`carvest/sweeps.py`) at commit 6f3f1e2 with uncommitted changes from one `signoff sim`
of the sense bench at tt, 27 C and 2 uA, at the input powers of the table and with the corner's trim
code. The netlists were: amplifier schematic, comparator schematic, divider schematic, follower schematic, limiter extracted, multiplier extracted, reference schematic. The board match is the one of that commit (L = 91.15 nH with R = 17.18 ohm, C = 242.9 fF),
and so are the search's starting presets. `vmult_isub` is first order in `rout_kohm`, so it holds
only while `isub_ua` times `rout_kohm` is small against `vmult`. Beyond that it reads low, because
the injection falls with storage. A blank cell is a figure that the bench did not print, and where
it stopped the reason is given below the table.

| Input (dBm) | vmult | rout_kohm | rf_runs | chain_vstore | chain_rail | chain_pg | lv_gate_max | rf_min | isub_ua | vmult_isub | source_voc | source_kohm | rail_method | rail |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -20 | 0.8073 | 0.03789 | 12 | 0.8043 | 0.6733 | 0 | 0.6739 | -0.3733 | 4.107e-06 | 0.8073 | 0.8074 | 0.3497 | 0 | 0.06946 |
| -18 | 1.018 | 162.4 | 10 | 1.014 | 0.8452 | 0 | 0.8471 | -0.4611 | 3.202e-05 | 1.018 | 1.04 | 164.4 | 0 | 0.07054 |
| -16 | 1.333 | 226.4 | 9 | 1.328 | 1.102 | 1.102 | 1.105 | -0.5735 | 0.000452 | 1.333 | 2.237 | 352.7 | 0 | 1.105 |
| -14 | 1.965 | 358.6 | 7 | 1.957 | 1.196 | 1.196 | 1.197 | -0.7383 | 0.02307 | 1.957 | 2.989 | 361.3 | 0 | 1.197 |
| -12 | 2.768 | 40.95 | 9 | 2.759 | 1.195 | 1.195 | 1.195 | -0.933 | 2.333 | 2.673 | 2.885 | 40.97 | 0 | 1.195 |
| -10 | 2.794 | 0.4505 | 7 | 2.797 | 1.196 | 1.196 | 1.196 | -1.018 | 15.78 | 2.787 | 2.795 | 0.4505 | 0 | 1.195 |
| -6 | 2.8 | 0.3982 | 8 | 2.803 | 1.196 | 1.196 | 1.196 | -1.109 | 85.52 | 2.766 | 2.801 | 0.3982 | 0 | 1.195 |
| -2 | 2.805 | 0.3327 | 7 | 2.804 | 1.195 | 1.195 | 1.196 | -1.178 | 215.2 | 2.733 | 2.806 | 0.3327 | 0 | 1.195 |
| 3 | 2.811 | 0.297 | 7 | 2.809 | 1.195 | 1.195 | 1.196 | -1.268 | 519.5 | 2.657 | 2.812 | 0.297 | 0 | 1.195 |

## Points that stopped

None.
