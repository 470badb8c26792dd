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

RESULTS_TABLE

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
