# Carvest

Carvest is the power section of a battery-free 900 MHz wearable sensor patch on SKY130. It turns a
reader's carrier into a regulated 1.20 V rail from -10 dBm of available power, and raises power-good
once the rail is usable. A five-diode nfet_03v3_nvt voltage multiplier charges the 20 pF storage node
`vstore`, a diode-stack limiter clamps it below 3.3 V, and a regulator running from storage (a
subthreshold reference, a two-stage Miller error amplifier, a native source-follower pass device, a
trimmed res_xhigh_po divider and a hysteretic comparator) makes `vrail` and `pg`. Nothing is clocked.

```
 50 ohm  L-match        +------------+  vstore  +------------------- regulator -------------------+
 source --L(Q=30)--+--->| multiplier |---+----->| reference -> amplifier -> follower ------------+-|--> vrail
                   C    +------------+   |      |      (vref)      ^   (slew aid)               | |
                   |                 limiter    |                  +-- fb -- divider (trim3:0) -+ |
                  vss                20 pF      |   comparator <-- pgsense     (rail domain out) -|--> pg
                                                +-------------------------------------------------+
```

## Results

Every figure is from ngspice on the schematic, with junction areas and estimated wire loads, as
judged by `signoff run signoff/carvest.toml` in the CI run of commit 20c7fe3. The multiplier and
limiter are not drawn yet, so the rows that the specification sets on extracted transistors are judged on the
schematic. The model rows wait for the envelope model. Each row's worst value is over the three
corners (tt at 27 C, ss_cold at 0 C, ff_hot at 70 C) and the points its row names.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Multiplier output at -10 dBm, 2 uA plus the regulator's draw, extracted | at least 1.6 V | 2.4508 V | ff_hot iload=2e-06 pin_dbm=-10 | met on the schematic |
| Rail at -10 dBm and 2 uA, regulator fed through the fitted source | at least 1.14 V | 1.1729 V | ff_hot iload=2e-06 pin_dbm=-10 | met on the schematic |
| Whole chain on transistors at -10 dBm and 2 uA, typical corner | at least 1.116, at most 1.284 V | 1.1998 V | tt iload=2e-06 pin_dbm=-10 | met on the schematic |
| Whole chain on transistors at -10 dBm and 2 uA | at least 1.116, at most 1.284 V | 1.1711 V | ff_hot iload=2e-06 pin_dbm=-10 | met on the schematic |
| Power-good level of the whole chain at -10 dBm and 2 uA | at least 1 V | 1.1711 V | ff_hot iload=2e-06 pin_dbm=-10 | met on the schematic |
| Multiplier output at +3 dBm unloaded, extracted | at most 3.3 V | 3.2062 V | ss_cold iload=0 pin_dbm=3 | met on the schematic |
| Rail error from 1.20 V over -10 to +3 dBm and 0 to 2 uA, after trim | at most 7 % | 2.2617 % | ff_hot | met on the schematic |
| Rail error after trim, fixed-seed mismatch samples | at most 7 % | 0.33 % | tt sample 4 | met on the schematic |
| Rail change from -7 to +3 dBm at 2 uA | at most 25 mV | 0.39 mV | ss_cold | met on the schematic |
| Untrimmed rail error at code 0, reported | no limit | 0.0608 % | tt | measured on the schematic (stretch) |
| Reference, amplifier, divider, bleed and comparator current | at most 2 uA | 0.90804 uA | tt vdd=3.3 | met on the schematic |
| Rail within 2% after vstore ramps 0 to 1.8 V in 1 us through 10 kohm | at most 50 us | 23.175 us | ss_cold iload=2e-06 | met on the schematic |
| Power-good high after vstore ramps 0 to 1.8 V in 1 us through 10 kohm | at most 50 us | 23.548 us | ss_cold iload=2e-06 | met on the schematic |
| Reference within 2% of its final value after a 1 ms supply ramp ends | at most 50 us | 0 us | tt | met on the schematic |
| Regulator loop phase margin | at least 45 deg | 65.12 deg | ff_hot iload=0 | met on the schematic |
| Model: rail within 2% from discharged capacitors at -6 dBm | at most 100 us | no value | - | not measured |
| Model: power-good high from discharged capacitors at -6 dBm | at most 100 us | no value | - | not measured |
| Model against extracted transistors, multiplier output at -10 dBm and 2 uA | at most 5 % | no value | - | not measured |
| Multiplier output at -14 dBm and 2 uA, typical | at least 1.6 V | 1.7013 V | tt iload=2e-06 pin_dbm=-14 | met on the schematic (stretch) |
| Rail at -14 dBm and 2 uA, typical | at least 1.14 V | 1.1997 V | tt iload=2e-06 pin_dbm=-14 | met on the schematic (stretch) |

One 400-cycle whole-chain RF run takes 19 to 23 s of one core (user time of `ngspice -b` on the
decks that `sense` leaves at ss_cold and tt, -10 dBm), against the 60 s that the plan allows.
That CI run, set-up, tests and the whole `signoff run` with its planted fault, took 19 minutes of
wall time on 8 cores (1143 s).

What is not met or not built yet stands in `signoff/pending`, which CI prints: the envelope model
and its three rows, the drawn and extracted multiplier and limiter with their own configurations,
the planted faults that wait for the model and the layout, the runs at the crossings of the
specification's ranges, a transistor bench that steps storage from 1.6 to 3.3 V while regulating,
and the power-good hysteresis, which is narrower than planned. The design notes in `doc/failures/`
keep each design failure met so far with its cause and fix. The datasheet is `doc/datasheet.md`.

## Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice 45, Python 3.11 with pip, and
`signoff`, the sign-off command installed on the design machines. `signoff` judges every row of the
specification from the benches here, and only a last line of `SIGNOFF PASS` means signed off. A last
line of `SIGNOFF OPEN` means that everything which failed is on the pending list, `signoff/pending`.

On a fresh machine, the whole chain at the typical corner (the main job) is run by

    make setup typical

and the tests pass with

    make setup test

| Target | What it does |
|---|---|
| `make typical` | the `sense` bench at tt: trim search, settled multiplier output at -10, +3 and -14 dBm, whole-chain rail and power-good |
| `make test` | unit tests of the measurement code (pytest) |
| `make signoff` | `signoff run signoff/carvest.toml`, every bench at every corner, the mismatch samples and the planted fault |
| `make fit` | the multiplier sweeps and the fit of Vn = n(Vi - Vd) that chose the stage count |

`.ci/run` installs the Python packages, runs the tests, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the `regulator` and `carvest` levels above them |
| `benches/` | ngspice decks (`quiescent`, `startup`, `reframp`, `loop`) and the RF command benches (`sense`, `rail`) |
| `carvest/` | measurement code, the RF chain searches, the L-match and the multiplier law fit |
| `signoff/` | the sign-off configuration, the locked limits it includes, and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | the datasheet, the design review, the multiplier note and notes on design failures |
