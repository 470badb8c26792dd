# Carvest

Carvest is the power section of a battery-free 900 MHz wearable sensor patch on SKY130. It turns a
reader's carrier into a regulated 1.20 V rail from -10 dBm of available power, and raises power-good
once the rail is usable. An odd-stage multiplier of seven stacked pairs of nfet_03v3_nvt diodes
(Vn = n(Vi - Vd), n = 7, `rf` on the first diode) pumps the carrier into the 20 pF storage node
`vstore`, a limiter clamps it below 3.3 V, and a regulator running from storage (a
subthreshold reference, a two-stage Miller error amplifier with an NMOS output stage, a native
source-follower pass device, a trimmed res_xhigh_po divider and a hysteretic comparator) makes
`vrail` and `pg`. The multiplier and limiter are drawn in gdstk and simulated from their extracted
netlists. An envelope model in Verilog-A, compiled by OpenVAF and fitted from block runs at each
corner, takes input power to storage, rail and power-good for patterns too long for transistors.
Nothing is clocked, and the IP has no logic: the trim pins are static and power-good is the
comparator's output.

```
 50 ohm  L-match        +------------+  vstore  +------------------- regulator -------------------+
 source --L(Q=30)--+--->| multiplier |---+----->| reference -> amplifier -> follower ------------+-|--> vrail
                   C    | odd, n = 7 |   |      |      (vref)                                    | |
                   |    +------------+ limiter  |                  +-- fb -- divider (trim3:0) -+ |
                  vss                  20 pF    |   comparator <-- pgsense     (rail domain out) -|--> pg
                                                +-------------------------------------------------+
```

## Results

Every figure is from ngspice, as judged by `signoff run` on the three configurations in the CI run
of commit 27bb5f5 (a clean clone, `bash .ci/run`). In `signoff/carvest.toml` the multiplier and
limiter are simulated from their extracted layouts (capacitance only) and the regulator's blocks
from their schematics with junction areas and estimated wire loads. Signoff's own status column
calls such a mixed run "on the schematic". The three wake and agreement rows come from the
envelope model, whose parameters the model bench fits from block runs at the same corner. The rows
of `signoff/multiplier.toml` and `signoff/limiter.toml` are on the extracted cell alone. Each worst
value is over the three corners (tt at 27 C, ss_cold at 0 C, ff_hot at 70 C) and the points its
row names.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Multiplier output at -10 dBm, 2 uA plus the regulator's draw | at least 1.6 V | 2.4513 V | ff_hot | extracted and schematic | met |
| Rail at -10 dBm and 2 uA, regulator fed through the fitted source | at least 1.14 V | 1.1661 V | ff_hot | extracted and schematic | met |
| Whole chain at -10 dBm and 2 uA, typical corner | 1.116 to 1.284 V | 1.1958 V | tt | extracted and schematic | met |
| Whole chain at -10 dBm and 2 uA | 1.116 to 1.284 V | 1.1661 V | ff_hot | extracted and schematic | met |
| Power-good level of the whole chain at -10 dBm and 2 uA | at least 1 V | 1.1661 V | ff_hot | extracted and schematic | met |
| Multiplier output at +3 dBm unloaded | at most 3.3 V | 3.0795 V | ss_cold | extracted and schematic | met |
| Rail error over -10 to +3 dBm and 0 to 2 uA, after trim | at most 7 % | 2.837 % | ff_hot | extracted and schematic | met |
| Rail error after trim, 5 fixed-seed mismatch samples | at most 7 % | 0.610 % | tt sample 2 | extracted and schematic | met |
| Rail change from -7 to +3 dBm at 2 uA | at most 25 mV | 0.06 mV | ff_hot | extracted and schematic | met |
| Untrimmed rail error at code 0 | reported | -2.38 to +2.07 % | over the corners | schematic | measured |
| Reference, amplifier, divider, bleed and comparator current | at most 2 uA | 0.865 uA | tt, 3.3 V | schematic | met |
| Rail within 2% after storage ramps 0 to 1.8 V in 1 us | at most 50 us | 44.35 us | ss_cold, 2 uA | schematic | met |
| Power-good high after the same ramp | at most 50 us | 44.17 us | ss_cold, 2 uA | schematic | met |
| Power-good high after the same ramp, 5 mismatch samples | at most 50 us | 37.47 us | tt sample 1 | schematic | met (project row) |
| Reference within 2% after a 1 ms supply ramp ends | at most 50 us | 0 us | every corner | schematic | met |
| Loop phase margin by double injection, worst crossing | at least 45 deg | 53.89 deg | ff_hot, 0 uA | schematic | met |
| Rail peak, storage 1.6 to 3.3 V with a 1 us edge | at most 1.284 V | 1.2590 V | ss_cold, 2 uA | schematic | met (project row) |
| Rail peak, storage 1.3 V (dropout) to 3.3 V | at most 1.284 V | 1.2569 V | ff_hot, 2 uA | schematic | met (project row) |
| Rail minimum, storage 3.3 to 1.6 V at 0.15 V/us | at least 1.116 V | 1.1519 V | ff_hot, 0 uA | schematic | met (project row) |
| Rail peak, storage 0 to 3.3 V in 1 us | at most 1.284 V | 1.2162 V | ss_cold, 2 uA | schematic | met (project row) |
| Rail through a 5 us carrier gap, whole chain from -10 dBm | at least 1.116 V | 1.1430 V | ff_hot | extracted and schematic | met (project row) |
| Rail peak when the carrier returns at +3 dBm | at most 1.284 V | 1.2654 V | ss_cold | extracted and schematic | met (project row) |
| Storage peak when the carrier returns at +3 dBm | at most 3.3 V | 3.2384 V | ss_cold | extracted and schematic | met (project row) |
| Wake at -6 dBm from discharged capacitors: rail within 2% | at most 100 us | 64.95 us | ss_cold | model | met |
| Wake at -6 dBm: power-good high | at most 100 us | 63.54 us | ss_cold | model | met |
| Model against the transistors at -10 dBm and 2 uA | at most 5 % | 0.120 % | ss_cold | model and extracted chain | met |
| Multiplier alone at -10 dBm into 20 pF and 400 kohm | at least 1.6 V | 2.2084 V | ff_hot | extracted | met |
| Limiter alone at +3 dBm, no load, multiplier's schematic as source | at most 3.3 V | 3.0785 V | ss_cold | extracted | met |
| Limiter, storage peak on a carrier step to +3 dBm from 2.5 V | at most 3.3 V | 3.2288 V | ss_cold | extracted | met (project row) |
| Limiter current at 2.0 V | at most 50 nA | 20.56 nA | ff_hot | extracted | met (project row) |
| Stretch: multiplier output at -14 dBm and 2 uA, typical | at least 1.6 V | 1.4932 V | tt | extracted and schematic | missed (stretch) |
| Stretch: rail at -14 dBm and 2 uA, typical | at least 1.14 V | 1.1967 V | tt | extracted and schematic | met (stretch) |

Both drawn cells pass Magic's full DRC, KLayout's DRC and netgen's LVS in the same run. The planted
layout fault (a capacitor's strap to `rf` left out) and the two planted circuit faults (the
reference's start-up device removed, and the Miller capacitor drawn at 5 pF, which slows the rail
so that the model's wake row fails at tt and ss_cold) are caught. All three configurations end
`SIGNOFF PASS`. That CI run took 49.7 minutes of wall time on 8 cores (2979 s, of which 48.6 minutes
were the models configuration's rows and faults), while the release runs below and `make ook`
shared the machine. The run before it, of commit ee9101f with the four-stage multiplier, took
26.4 minutes beside one other simulation. The CI run of commit f0ec5a3, whose circuits and benches
are those of 27bb5f5 and whose figures came out identical, took 24.2 minutes (1450 s) with no other
run on the machine. The model bench takes 170 to 192 s of one core per corner.

`signoff run --release` was run once on each configuration outside CI, in a clean clone of commit
27bb5f5: `signoff/carvest.toml`, `signoff/multiplier.toml` and `signoff/limiter.toml` each end
`SIGNOFF PASS` (25 of 25 rows and both faults, 2 of 2 rows and the layout fault, and 4 of 4 rows),
and no row was named as open. The stretch multiplier output at -14 dBm is printed as missed
(1.4932 V against 1.6 V) and gates nothing.

The IP has no logic: the trim pins are static straps and power-good is the comparator's own output.
So no logic bench, Icarus reset test, OpenROAD flow or logic fault applies, and none is run.

The list `signoff/pending`, which CI prints, holds what is not settled. One row of
`signoff/carvest.toml` is missed and listed there after three recorded attempts: the model's
multiplier alone against the extracted cell at -10 dBm into 400 kohm (at most 5%). The other items
are not rows: the power-good falling trip, which lies at about 88% of the rail instead of 87% with
storage held high, the untrimmed rail, which leaves the 7% band at two resistor crossings, the
regulator's blocks, which are not drawn yet, the margins that a review of the signed-off design
found in the regulator, and the crossings, mismatch and keyed records (`doc/crossings.md`,
`doc/mismatch.md`, `doc/ook.md`), which were made with earlier multipliers and were not run again.
`doc/sense-sweep.md` records the sense bench from -20 to +3 dBm at tt, and each design failure met
so far has a note in `doc/failures/`. The datasheet, written as a reference manual, is
`doc/datasheet.md`.

## Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice 45, OpenVAF, Magic and
netgen, Python 3.11 with pip, and `signoff`, the sign-off command installed on the design machines. `signoff`
judges every row of the specification from the benches here, runs DRC, LVS and extraction of the
drawn cells, and plants the faults. Only a last line of `SIGNOFF PASS` means signed off. A last line
of `SIGNOFF OPEN` means that everything which failed is on the pending list, `signoff/pending`.

On a fresh machine, the whole chain at the typical corner (the main job) is run by

    make setup typical

and the tests pass with

    make setup test

| Target | What it does |
|---|---|
| `make build` | checks the tools and compiles the envelope model `model/carvest.va` with OpenVAF into `build/carvest.osdi` |
| `make layout` | draws the multiplier and limiter with their gdstk scripts into `build/gds/` |
| `make typical` | the `sense` bench at tt on the extracted cells: trim search, settled multiplier output at -10, +3 and -14 dBm, whole-chain rail and power-good |
| `make test` | unit tests of the measurement, search, fit, model and layout code (pytest) |
| `make signoff` | `signoff run signoff/carvest.toml`, every bench at every corner, the model, the mismatch samples and the planted faults |
| `make fit` | sweeps of the odd chain alone at tt for n = 3 to 9, the fit of Vd in Vn = n(Vi - Vd) at each known n with the free slope beside it, and the law's choice of n (`doc/multiplier.md` gives the count's reasons) |
| `make crossings` | each block's shortest benches at the crossings of the specification's ranges, recorded in `doc/crossings.md` |
| `make mismatch` | the rail and startup benches over 30 fixed-seed mismatch samples at tt, recorded in `doc/mismatch.md` |
| `make ook` | the model bench at tt, then the whole transistor chain at tt through a short on-off-keyed pattern from -6 dBm and 2 uA (gaps of 2 and 5 us), recorded against the model in `doc/ook.md` |
| `make sweep-sense` | the `sense` bench at tt and 2 uA from -20 to +3 dBm, recorded in `doc/sense-sweep.md` (`SWEEP_FLAGS=--schematic` simulates the drawn cells' schematics) |
| `make plots` | the datasheet's curves from the run folder of a `make signoff` |

`.ci/run` installs the Python packages, runs the tests, draws the layout, runs `signoff run` on
every configuration in `signoff/` (`carvest.toml` of kind models, and `multiplier.toml` and
`limiter.toml` of kind analog for the drawn cells) and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the `regulator` and `carvest` levels above them |
| `model/` | the Verilog-A envelope model |
| `layout/` | one gdstk script a drawn cell (`multiplier.py`, `limiter.py`) |
| `benches/` | ngspice decks (`quiescent`, `startup`, `reframp`, `loop`, `storage`, `leak`) and the command benches (`sense`, `rail`, `carrier`, `storage`, `model`, `drive`, `clamp`, `rise`, `ook`) |
| `carvest/` | measurement code, the RF chain searches, the L-match, the multiplier law fit, the envelope model's fit and decks, plots, the sweep records and the on-off-keyed comparison |
| `signoff/` | the three sign-off configurations, the locked limits they include, and the pending list |
| `sweeps/` | the configurations of the range crossings and the on-off-keyed pattern, run outside CI |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | the datasheet, the design review, the multiplier and limiter notes, the sweep records and notes on design failures |
