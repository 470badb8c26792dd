# Mismatch

Written by `make mismatch` (`carvest/sweeps.py`) from `signoff sim signoff/carvest.toml BENCH --corner CORNER --samples N` for the rail and startup benches (30 at tt, 10 at ss_cold, 10 at ff_hot) at commit 9b1e1d8 with uncommitted changes,
with the multiplier and limiter extracted and the regulator's blocks on their schematics.
Each sample is one fixed-seed draw of the kit's mismatch at the corner. The rail bench repeats the trim
search in every sample, as production trim is done per die; the startup bench runs at code 0 and 2 uA,
so its power-good trips are untrimmed. A blank cell is a figure that the bench did not print.

## tt, 30 samples

The rail bench was not run at this corner for this record, so its cells are blank.

| Figure | Least | Greatest | Mean | Sigma | Printed |
|---|---|---|---|---|---|
| code | | | | | 0 of 30 |
| untrimmed_pct | | | | | 0 of 30 |
| err_pct | | | | | 0 of 30 |
| t_rail_us | 25.08 | 28.38 | 26.19 | 0.789 | 30 of 30 |
| t_pg_us | 19.81 | 25.53 | 22.18 | 1.61 | 30 of 30 |
| pg_rise_pct | 90.5 | 94.41 | 92.56 | 1.11 | 30 of 30 |
| pg_rise_slow_pct | 88.75 | 93.7 | 90.99 | 1.18 | 30 of 30 |
| pg_fall_pct | 85.34 | 89.57 | 87.76 | 1.25 | 30 of 30 |

| Sample | code | untrimmed_pct | err_pct | t_rail_us | t_pg_us | pg_rise_pct | pg_rise_slow_pct | pg_fall_pct |
|---|---|---|---|---|---|---|---|---|
| 1 |  |  |  | 26.73 | 24.36 | 94.28 | 92.56 | 87.92 |
| 2 |  |  |  | 26.6 | 22.74 | 92.14 | 89.82 | 86.61 |
| 3 |  |  |  | 26.06 | 21.52 | 91.56 | 90.01 | 86.83 |
| 4 |  |  |  | 26.68 | 22.66 | 92.9 | 91.06 | 87.41 |
| 5 |  |  |  | 25.25 | 20.54 | 91.35 | 89.91 | 85.34 |
| 6 |  |  |  | 25.08 | 20.33 | 90.81 | 88.97 | 85.73 |
| 7 |  |  |  | 27.86 | 25.05 | 93.7 | 91.94 | 89.22 |
| 8 |  |  |  | 26.22 | 23.75 | 93.89 | 92.35 | 89.57 |
| 9 |  |  |  | 25.41 | 19.81 | 91.41 | 89.8 | 87.85 |
| 10 |  |  |  | 25.43 | 20.34 | 91.83 | 90.43 | 85.73 |
| 11 |  |  |  | 25.45 | 21.02 | 91.76 | 90.74 | 88.48 |
| 12 |  |  |  | 26.08 | 23.77 | 94.02 | 92.34 | 89.43 |
| 13 |  |  |  | 25.96 | 20.82 | 91.93 | 90.73 | 87.15 |
| 14 |  |  |  | 26.29 | 22.9 | 92.7 | 91.25 | 87.58 |
| 15 |  |  |  | 26.34 | 21.65 | 92.24 | 90.48 | 87.53 |
| 16 |  |  |  | 25.59 | 21.22 | 94.41 | 93.7 | 88.83 |
| 17 |  |  |  | 25.16 | 22.13 | 93.11 | 90.92 | 88.22 |
| 18 |  |  |  | 25.5 | 20.53 | 91.94 | 90.68 | 87.97 |
| 19 |  |  |  | 26.16 | 21.76 | 92.78 | 91.5 | 86.94 |
| 20 |  |  |  | 26.34 | 22.42 | 93.33 | 92.34 | 89.26 |
| 21 |  |  |  | 28.38 | 25.53 | 93.07 | 90.94 | 88.14 |
| 22 |  |  |  | 26.49 | 23.37 | 92.56 | 90.4 | 87.97 |
| 23 |  |  |  | 25.5 | 20.66 | 92.66 | 91.45 | 88.77 |
| 24 |  |  |  | 26.27 | 21.04 | 90.5 | 88.97 | 87.08 |
| 25 |  |  |  | 26.03 | 21.21 | 92.53 | 90.79 | 88.81 |
| 26 |  |  |  | 27.84 | 25.51 | 94.36 | 92.5 | 89.44 |
| 27 |  |  |  | 25.79 | 20.35 | 91.48 | 90.5 | 86.19 |
| 28 |  |  |  | 26.52 | 22.45 | 90.6 | 88.75 | 85.54 |
| 29 |  |  |  | 26.08 | 23.31 | 93.5 | 92.01 | 89.24 |
| 30 |  |  |  | 26.73 | 22.53 | 93.28 | 91.77 | 87.88 |

## ss_cold, 10 samples

The rail bench was not run at this corner for this record, so its cells are blank.

| Figure | Least | Greatest | Mean | Sigma | Printed |
|---|---|---|---|---|---|
| code | | | | | 0 of 10 |
| untrimmed_pct | | | | | 0 of 10 |
| err_pct | | | | | 0 of 10 |
| t_rail_us | 30.9 | 37.76 | 33.56 | 2.36 | 10 of 10 |
| t_pg_us | 26.83 | 35.47 | 30.8 | 3.06 | 10 of 10 |
| pg_rise_pct | 91.09 | 94.89 | 92.87 | 1.26 | 10 of 10 |
| pg_rise_slow_pct | 89.22 | 92.65 | 90.84 | 1.18 | 10 of 10 |
| pg_fall_pct | 85.69 | 89.76 | 87.52 | 1.38 | 10 of 10 |

| Sample | code | untrimmed_pct | err_pct | t_rail_us | t_pg_us | pg_rise_pct | pg_rise_slow_pct | pg_fall_pct |
|---|---|---|---|---|---|---|---|---|
| 1 |  |  |  | 36.13 | 34.36 | 94.89 | 92.65 | 88.13 |
| 2 |  |  |  | 34.48 | 31.98 | 92.42 | 89.98 | 86.91 |
| 3 |  |  |  | 33.01 | 30.03 | 92.28 | 90.18 | 87.15 |
| 4 |  |  |  | 34.02 | 31.86 | 93.55 | 91.2 | 87.62 |
| 5 |  |  |  | 30.9 | 28.08 | 91.96 | 90.09 | 85.69 |
| 6 |  |  |  | 31.3 | 27.9 | 91.09 | 89.22 | 86.22 |
| 7 |  |  |  | 37.76 | 35.47 | 93.94 | 92.04 | 89.5 |
| 8 |  |  |  | 35.25 | 33.46 | 94.46 | 92.43 | 89.76 |
| 9 |  |  |  | 31.64 | 26.83 | 91.7 | 90 | 88.11 |
| 10 |  |  |  | 31.13 | 27.99 | 92.42 | 90.6 | 86.09 |

## ff_hot, 10 samples

The rail bench was not run at this corner for this record, so its cells are blank.

| Figure | Least | Greatest | Mean | Sigma | Printed |
|---|---|---|---|---|---|
| code | | | | | 0 of 10 |
| untrimmed_pct | | | | | 0 of 10 |
| err_pct | | | | | 0 of 10 |
| t_rail_us | 19.66 | 20.43 | 20.07 | 0.318 | 9 of 10 |
| t_pg_us | 14.27 | 17.46 | 15.64 | 1.11 | 10 of 10 |
| pg_rise_pct | 90.02 | 93.64 | 91.63 | 1.37 | 10 of 10 |
| pg_rise_slow_pct | 88.48 | 92.31 | 90.34 | 1.32 | 10 of 10 |
| pg_fall_pct | 84.72 | 89.33 | 86.73 | 1.6 | 10 of 10 |

| Sample | code | untrimmed_pct | err_pct | t_rail_us | t_pg_us | pg_rise_pct | pg_rise_slow_pct | pg_fall_pct |
|---|---|---|---|---|---|---|---|---|
| 1 |  |  |  | 20.31 | 17.06 | 93.64 | 92.31 | 87.51 |
| 2 |  |  |  | 20.42 | 15.66 | 90.89 | 89.22 | 86.01 |
| 3 |  |  |  | 20.15 | 15.27 | 91.04 | 89.63 | 86.23 |
| 4 |  |  |  | 20.43 | 15.96 | 92.2 | 90.77 | 86.91 |
| 5 |  |  |  | 19.79 | 14.76 | 90.62 | 89.55 | 84.72 |
| 6 |  |  |  | 19.66 | 14.67 | 90.02 | 88.48 | 85.08 |
| 7 |  |  |  |  | 17.46 | 93.3 | 91.67 | 88.98 |
| 8 |  |  |  | 20.32 | 16.66 | 93.35 | 92.14 | 89.33 |
| 9 |  |  |  | 19.8 | 14.27 | 90.24 | 89.55 | 87.38 |
| 10 |  |  |  | 19.75 | 14.66 | 91.04 | 90.05 | 85.12 |
