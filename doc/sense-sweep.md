# Sense over input power

Written by `make sweep-sense` (`carvest/sweeps.py`) at commit cbee2f5 from one `signoff sim`
of the sense bench at tt, 27 C and 2 uA, at the input powers of the table and with the corner's trim
code. The netlists were: amplifier schematic, comparator schematic, divider schematic, follower schematic, limiter schematic, multiplier schematic, reference schematic. The board match is the one of that commit (L = 97.12 nH with R = 18.31 ohm, C = 194.9 fF),
and so are the search's starting presets. `vmult_isub` is first order in `rout_kohm`, so it holds
only while `isub_ua` times `rout_kohm` is small against `vmult`. Beyond that it reads low, because
the injection falls with storage. A blank cell is a figure that the bench did not print, and where
it stopped the reason is given below the table.

| Input (dBm) | vmult | rout_kohm | rf_runs | chain_vstore | chain_rail | chain_pg | lv_gate_max | rf_min | isub_ua | vmult_isub | source_voc | source_kohm | rail_method | rail |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -20 | 0.4999 | 682.8 | 10 | 0.4997 | 0.06761 | 0.00409 | 0.06739 | -0.2205 | 1.205e-07 | 0.4999 | 0.5769 | 545.2 | 0 | 0.09499 |
| -18 | 0.6731 | 425.9 | 11 | 0.6728 | 0.07312 | 0.00389 | 0.07292 | -0.2747 | 4.137e-07 | 0.6731 | 0.7256 | 426.1 | 0 | 0.06887 |
| -16 | 0.6982 | 49.09 | 11 | 0.6953 | 0.4043 | 0 | 0.4046 | -0.3435 | 2.023e-06 | 0.6982 | 0.7042 | 49.1 | 0 | 0.06904 |
| -14 | 0.8194 | 143.9 | 10 | 0.8181 | 0.6835 | 0 | 0.6838 | -0.4277 | 1.442e-05 | 0.8194 | 0.8369 | 140.8 | 0 | 0.06949 |
| -12 | 1.035 | 99.05 | 12 | 1.034 | 0.8603 | 0 | 0.8611 | -0.5318 | 0.0001677 | 1.035 | 1.049 | 99.88 | 0 | 0.07063 |
| -10 | 1.348 | 120.7 | 13 | 1.346 | 1.116 | 1.116 | 1.117 | -0.6613 | 0.003617 | 1.348 | 1.742 | 152.2 | 0 | 1.117 |
| -6 | 2.465 | 153.9 | 10 | 2.462 | 1.196 | 1.196 | 1.196 | -1.006 | 12.23 | 0.5834 | 2.912 | 157.1 | 0 | 1.196 |
| -2 | 2.801 | 1.73 | 8 | 2.801 | 1.195 | 1.195 | 1.196 | -1.163 | 199.7 | 2.456 | 2.806 | 1.73 | 0 | 1.195 |
| 3 | 2.811 | 0.6532 | 9 | 2.811 | 1.195 | 1.195 | 1.196 | -1.26 | 597.2 | 2.421 | 2.812 | 0.6532 | 0 | 1.195 |

## Points that stopped

None.

## This run

The points were simulated by `make sweep-sense SWEEP_FLAGS=--schematic JOBS=2` while commits
8efdfc8 and 8456999 were checked out, and the record was written at the commit named above. From
8efdfc8 to that commit the sense bench and its search changed only in comments, line breaks and the
record's wording. The multiplier is the odd pump of five stacked native pairs on its schematic, because its
drawn cell was still the six-stage clamp chain. The board match and the starting presets were
still those tuned on the extracted six-stage cell, so these figures are not those of the final
design, and the record is to be made again once the board is retuned.
