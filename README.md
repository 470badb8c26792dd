# Carvest

Carvest is the power section of a battery-free 900 MHz wearable sensor patch on SKY130. It turns a
reader's carrier into a regulated 1.20 V rail from -10 dBm of available power, and raises power-good
once the rail is usable. An odd-stage multiplier of seven stacked pairs of nfet_03v3_nvt diodes
(Vn = n(Vi - Vd), n = 7, `rf` on the first diode) pumps the carrier into the 20 pF storage node
`vstore`, a limiter clamps it below 3.3 V, and a regulator running from storage (a
subthreshold reference, a two-stage Miller error amplifier with an NMOS output stage, a native
source-follower pass device, a trimmed res_xhigh_po divider and a hysteretic comparator) makes
`vrail` and `pg`. The multiplier and limiter are drawn in gdstk and simulated from their extracted
netlists. The reference, amplifier, follower and comparator are drawn too, each judged on its
extracted layout by a configuration of its own, while the whole chain still simulates them from
their schematics (see the open items). The divider is drawn and clean but not adopted yet. An envelope model in Verilog-A, compiled by OpenVAF and fitted from block runs at each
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
of commit 9e98ec3 (a clean clone, `bash .ci/run` with an empty HOME). In `signoff/carvest.toml` the
multiplier and limiter are simulated from their extracted layouts (capacitance only) and the
regulator's blocks from their schematics with junction areas and, in that run, estimated wire loads.
The configuration now leaves the estimates out of the drawn four and keeps them on the divider and
on the nets between the regulator's blocks. Signoff's own status column calls such a mixed run "on
the schematic". The wake and agreement rows come from the envelope model, whose parameters the model
bench fits from block runs at the same corner. The rows of `signoff/multiplier.toml` and
`signoff/limiter.toml` are on the extracted cell alone. Each worst value is over the three corners
(tt at 27 C, ss_cold at 0 C, ff_hot at 70 C) and the points its row names.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Multiplier output at -10 dBm, 2 uA plus the regulator's draw | at least 1.6 V | 2.4589 V | ff_hot | extracted multiplier and limiter, schematic regulator | met |
| Rail at -10 dBm and 2 uA, regulator fed through the fitted source | at least 1.14 V | 1.1661 V | ff_hot | schematic regulator, source from the extracted chain | met |
| Whole chain at -10 dBm and 2 uA, typical corner | 1.116 to 1.284 V | 1.1956 V | tt | extracted and schematic | met |
| Whole chain at -10 dBm and 2 uA | 1.116 to 1.284 V | 1.1665 V | ff_hot | extracted and schematic | met |
| Power-good level of the whole chain at -10 dBm and 2 uA | at least 1 V | 1.1665 V | ff_hot | extracted and schematic | met |
| Multiplier output at +3 dBm unloaded | at most 3.3 V | 3.0645 V | ss_cold | extracted and schematic | met |
| Rail error over -10 to +3 dBm and 0 to 2 uA, after trim | at most 7 % | 2.833 % | ff_hot | extracted and schematic | met |
| Rail error after trim, 5 fixed-seed mismatch samples | at most 7 % | 0.473 % | tt sample 2 | extracted and schematic | met |
| Rail change from -7 to +3 dBm at 2 uA | at most 25 mV | 0.03 mV | every corner | extracted and schematic | met |
| Untrimmed rail error at code 0 | reported | -2.38 to +2.07 % | over the corners | schematic | measured |
| Reference, amplifier, divider, bleed and comparator current | at most 2 uA | 1.068 uA | tt, 3.3 V | schematic | met |
| Rail within 2% after storage ramps 0 to 1.8 V in 1 us | at most 50 us | 33.07 us | ss_cold, 2 uA | schematic | met |
| Power-good high after the same ramp | at most 50 us | 30.70 us | ss_cold, 2 uA | schematic | met |
| Power-good high after the same ramp, 5 mismatch samples at each corner | at most 50 us | 34.36 us | ss_cold sample 1 | schematic | met (project row) |
| Rail within 2% after the same ramp, 5 mismatch samples at each corner | at most 50 us | 36.13 us | ss_cold sample 1 | schematic | met (project row) |
| Power-good rising trip on a 5 mV/us storage ramp, % of the settled rail | at most 95 % | 91.14 % | ss_cold, 2 uA | schematic | met (project row) |
| The same, 5 mismatch samples at each corner | at most 95 % | 92.65 % | ss_cold sample 1 | schematic | met (project row) |
| Rail at which power-good rises on the start-up ramp, % of the settled rail | at most 96 % | 93.34 % | ss_cold, 0 uA | schematic | met (project row) |
| The same, 5 mismatch samples at each corner | at most 96 % | 94.89 % | ss_cold sample 1 | schematic | met (project row) |
| Rail with storage held at 1.6 V, regulator alone at the corner's code | at least 1.14 V | 1.1677 V | ff_hot, 2 uA | schematic | met (project row) |
| Reference within 2% after a 1 ms supply ramp ends | at most 50 us | 0 us | every corner | schematic | met |
| Loop phase margin by double injection, worst crossing | at least 45 deg | 52.74 deg | ff_hot, 0 uA | schematic | met |
| Rail peak, storage 1.6 to 3.3 V with a 1 us edge | at most 1.284 V | 1.2638 V | ss_cold, 2 uA | schematic | met (project row) |
| Rail peak, storage 1.3 V (dropout) to 3.3 V | at most 1.284 V | 1.2611 V | ff_hot, 2 uA | schematic | met (project row) |
| Rail minimum, storage 3.3 to 1.6 V at 0.15 V/us | at least 1.116 V | 1.1514 V | ff_hot, 0 uA | schematic | met (project row) |
| Rail peak, storage 0 to 3.3 V in 1 us | at most 1.284 V | 1.2162 V | ss_cold, 2 uA | schematic | met (project row) |
| Rail through a 5 us carrier gap and 21.7 us after the return, whole chain from -10 dBm | at least 1.116 V | 1.1378 V | ff_hot | extracted and schematic | met (project row) |
| Rail peak when the carrier returns at +3 dBm, over the same watch | at most 1.284 V | 1.2548 V | ss_cold | extracted and schematic | met (project row) |
| Storage peak when the carrier returns at +3 dBm | at most 3.3 V | 3.1579 V | ss_cold | extracted and schematic | met (project row) |
| Wake at -6 dBm from discharged capacitors: rail within 2% | at most 100 us | 44.66 us | ss_cold | model | met |
| Wake at -6 dBm: power-good high | at most 100 us | 39.69 us | ss_cold | model | met |
| Model against the transistors at -10 dBm and 2 uA | at most 5 % | 0.666 % | ss_cold | model and extracted chain | met |
| Model's multiplier alone against the extracted cell at -10 dBm into 400 kohm | at most 5 % | 6.008 % | ss_cold (5.283 % tt, 4.337 % ff_hot) | model and extracted multiplier | missed (project row, pending) |
| The same at -14 dBm, typical | at most 5 % | 3.997 % | tt | model and extracted multiplier | met (project row) |
| Multiplier alone at -10 dBm into 20 pF and 400 kohm | at least 1.6 V | 2.5334 V | ff_hot | extracted | met |
| Limiter alone at +3 dBm, no load, multiplier's schematic as source | at most 3.3 V | 3.0663 V | ss_cold | extracted | met |
| Limiter, storage peak on a carrier step to +3 dBm from 2.5 V | at most 3.3 V | 3.1671 V | ss_cold | extracted | met (project row) |
| Limiter current at 2.0 V | at most 50 nA | 20.56 nA | ff_hot | extracted | met (project row) |
| Stretch: multiplier output at -14 dBm and 2 uA, typical | at least 1.6 V | 1.8959 V | tt | extracted and schematic | met (stretch) |
| Stretch: rail at -14 dBm and 2 uA, typical | at least 1.14 V | 1.1972 V | tt | extracted and schematic | met (stretch) |

Both drawn cells pass Magic's full DRC, KLayout's DRC and netgen's LVS in the same run. The planted
layout fault (the last coupling capacitor's strap to `rf` left out) and the two planted circuit
faults (the reference's start-up device removed, and the Miller capacitor drawn at 5 pF, which
slows the rail so that the model's wake row fails) are caught. `signoff/multiplier.toml` and
`signoff/limiter.toml` end `SIGNOFF PASS`. `signoff/carvest.toml` ends `SIGNOFF OPEN`, because one
project row, the model's multiplier alone against the extracted cell at -10 dBm, is missed at tt
and ss_cold and stands in `signoff/pending` after three recorded attempts; every locked row is met.
The model bench takes 247 to 290 s of one core per corner, against a budget of 6 minutes.

The sense bench also prints the injection at `rf`, which has no limit: `rf` falls to -0.96 to
-1.05 V below `vss` at -10 dBm and the junctions on it pass 9.2 to 23.4 uA forward, and at +3 dBm
-1.25 to -1.28 V and 500 to 541 uA (same run, extracted). No substrate is simulated; the datasheet
says how the layout collects the injected electrons.

`signoff run --release` was run once on each configuration outside CI, from clean clones.
`signoff/multiplier.toml` and `signoff/limiter.toml` end `SIGNOFF PASS` at commit cc0e44d, whose
cells are those of this release. The release run of `signoff/carvest.toml` at cc0e44d ended
`SIGNOFF FAIL`, but on time-outs alone: it shared the machine with a CI run and the record sweeps,
so its model, carrier and rail benches passed their time-outs, and the Miller fault was then judged
against a row without a value. That verdict says nothing of the design, and the run was made again
at 9e98ec3 with the machine to itself: `SIGNOFF FAIL`, 32 of 33 rows met and both faults caught, on the
one open row alone (the model's multiplier alone at -10 dBm, 6.01% at ss_cold), as a release allows
no open row.

The IP has no logic: the trim pins are static straps and power-good is the comparator's own output.
So no logic bench, Icarus reset test, OpenROAD flow or logic fault applies, and none is run.

The list `signoff/pending`, which CI prints, holds what is not settled. One row of
`signoff/carvest.toml` is missed and listed there after three recorded attempts: the model's
multiplier alone against the extracted cell at -10 dBm into 400 kohm (at most 5%). The other items
are not rows: the power-good falling trip, which lies within about a point of the planned 87%,
power-good's late fall when the carrier stops, the rail's dip below its band when the load steps
from 0 to 2 uA at ff_hot, the untrimmed rail, which leaves the 7% band at two resistor crossings,
the regulator's drawn blocks, which the whole chain does not simulate yet because its storage rows
miss with them, the divider's layout, which is not adopted yet, the comparator's tap ring, and the
CPU time of one CI run, which is over the plan's 100 minutes (below). `doc/crossings.md` (commit
9b1e1d8), `doc/ook.md` (commit 9b1e1d8) and `doc/mismatch.md` (both benches, commit 1923112) come
from the regulator on its schematics with wire estimates, as it stood before the blocks were drawn.
`doc/sense-sweep.md` records the sense bench from -20 to +3 dBm at tt on an earlier regulator, and
each design failure met so far has a note in `doc/failures/`. The datasheet, written as a reference
manual, is `doc/datasheet.md`.

The last CI run, of commit c479cea on a clean clone with the shared documents beside it, 8 cores and
nothing else running, took 25.5 minutes and ended with exit 0. Every configuration passed its lock
check. `signoff/carvest.toml` ended `SIGNOFF OPEN` on its one open row (the model's multiplier
alone, 6.008% at ss_cold), with both circuit faults caught, and `amplifier.toml`, `comparator.toml`,
`follower.toml`, `limiter.toml`, `multiplier.toml` and `reference.toml` ended `SIGNOFF PASS`. The
results table above keeps the figures of 9e98ec3.

## CI time

CI must end within 120 minutes on a machine of 2 cores. Almost all of its time goes into the RF
benches, which are series of 400-cycle runs of the whole chain. One such run takes 31 s of an
otherwise idle core, 33 s with two at once and 35 to 54 s with eight at once (the deck `rf0` that
`sense` wrote at tt in the CI run of 46be0df, run again with ngspice alone and in copies), so the CPU time of a run with eight workers overstates that of a 2-core machine.
The runs below are clean clones with an empty HOME, measured by GNU time (`time -v`, user plus
system time). `.ci/run` prints the same figure last. Pinned to 2 CPUs by `taskset`, signoff runs
two workers, as on a 2-core machine.

| Commit | CPUs | Wall time | CPU time | Exit |
|---|---|---|---|---|
| c479cea | 8 | 25.5 min | 143.4 min | 0 |
| fbb1170 | 8 | 26.9 min | 149.0 min | 0 |
| 9e98ec3, this release | 8 | 46.8 min | 273.2 min | 0 |
| 99b8172 | 8 | 37.6 min | 216.2 min | 0 |
| 99b8172 | 2 | 84.3 min | 156.1 min | 0 |
| 46be0df, the search before | 8 | 66.1 min | 415.0 min | 0 |

The runs of c479cea and fbb1170 each had the machine to itself, and the run of fbb1170 had no shared
documents beside it, so its lock check had nothing to compare. The RF benches of fbb1170 printed
`cpu_s` of 450 to 596 s a folder for `rail`, 529 to 547 s for `carrier`, 122 to 225 s for `sense`
and 160 to 178 s for `model`, 35 to 55% below those of 9e98ec3. Neither run was made on 2 CPUs. The
run of 9e98ec3 had one niced transistor run of the keyed record beside it throughout, and it adds
work over 99b8172: the carrier bench settles the chain at +3 dBm as well (three more held runs a
folder) and watches 20 us more, and the startup rows run 5 mismatch samples at each corner. Its RF
benches printed `cpu_s` of 996 to 1199 s a folder for `rail`, 911 to 956 s for `carrier`, 267 to 362
s for `sense` and 247 to 290 s for `model`. It was not run on 2 CPUs, so the 2-core time of this
release is not measured. A first CI run of the same design, started beside the sweeps of the
records, ran past signoff's 60-minute time-out of the rail bench and failed, so the run above was
made with only the keyed record beside it. The run of 46be0df had other simulations beside it for
its first 45 minutes, so its figures read high. Both runs of 99b8172 gave the same figures to the
last digit. Each RF bench prints its own `cpu_s` (its simulations included). In the 2-CPU run of
99b8172:

| Bench | Folders | Runs in each | CPU of each (s) | CPU in all (min) |
|---|---|---|---|---|
| `rail` | 8 (3 corners, 5 mismatch samples at tt) | 15 to 18 held | 544 to 676 | 81 |
| `carrier` | 3 | 3 held, then the keyed run | 511 to 536 | 26 |
| `sense` | 7 | 3 held, then the free run | 128 to 166 | 18 |
| `model`, and its rerun by the Miller fault | 6 | 8 ladder, 3 chain, 6 or 7 alone, all held | 150 to 202 | 17 |

The aim of 100 CPU minutes is not met, and `rail` holds it. Each of its 40 points needs three held
runs at least: two within 10 mV on either side of the zero and one 30 mV below them, for the 20 mV
span of the output resistance. It makes 15 to 18 runs a folder, where the search of 46be0df made
about 35. The keyed run of `carrier` simulates the 5 us gap at the carrier's time step and takes
most of that bench. Why no free run settles a point by itself is in
`doc/failures/free-run-limiter-ringing.md`.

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
| `make layout` | draws every block that has a gdstk script into `build/gds/` |
| `make layout-plots` | the layout pictures in `doc/` from the drawn blocks |
| `make typical` | the `sense` bench at tt on the extracted cells: trim search, settled multiplier output at -10, +3 and -14 dBm, whole-chain rail and power-good |
| `make test` | unit tests of the measurement, search, fit, model and layout code (pytest) |
| `make signoff` | `signoff run signoff/carvest.toml`, every bench at every corner, the model, the mismatch samples and the planted faults |
| `make fit` | sweeps of the odd chain alone at tt for n = 3 to 9, the fit of Vd in Vn = n(Vi - Vd) at each known n with the free slope beside it, and the law's choice of n (`doc/multiplier.md` gives the count's reasons) |
| `make crossings` | each block's shortest benches at the crossings of the specification's ranges, recorded in `doc/crossings.md` |
| `make mismatch` | the rail and startup benches over 30 fixed-seed mismatch samples at tt and 10 at ss_cold and ff_hot, recorded in `doc/mismatch.md` |
| `make ook` | the model bench at tt, then the whole transistor chain at tt through a short on-off-keyed pattern from -6 dBm and 2 uA (gaps of 2 and 5 us), recorded against the model in `doc/ook.md` |
| `make sweep-sense` | the `sense` bench at tt and 2 uA from -20 to +3 dBm, recorded in `doc/sense-sweep.md` (`SWEEP_FLAGS=--schematic` simulates the drawn cells' schematics) |
| `make plots` | the datasheet's curves from the run folder of a `make signoff` |

`.ci/run` installs the Python packages, runs the tests, draws the layout, runs `signoff run` on
every configuration in `signoff/` (`carvest.toml` of kind models, and `multiplier.toml`,
`limiter.toml`, `reference.toml`, `amplifier.toml`, `follower.toml` and `comparator.toml` of kind
analog for the drawn blocks), prints `signoff/pending` and ends with the
CPU time of the whole run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the `regulator` and `carvest` levels above them |
| `model/` | the Verilog-A envelope model |
| `layout/` | one gdstk script a drawn block (`multiplier.py`, `limiter.py`, `reference.py`, `amplifier.py`, `follower.py`, `comparator.py`, and the divider's first cut `divider.py`, which is not yet clean) |
| `benches/` | ngspice decks (`quiescent`, `startup`, `reframp`, `loop`, `storage`, `leak`) and the command benches (`sense`, `rail`, `carrier`, `storage`, `headroom`, `model`, `drive`, `clamp`, `rise`, `ook`) |
| `carvest/` | measurement code, the RF chain searches, the L-match, the multiplier law fit, the envelope model's fit and decks, plots, the sweep records and the on-off-keyed comparison |
| `signoff/` | the three sign-off configurations, the locked limits they include, and the pending list |
| `sweeps/` | the configurations of the range crossings and the on-off-keyed pattern, run outside CI |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | the datasheet, the design review, the multiplier and limiter notes, the sweep records and notes on design failures |
