# Carvest datasheet

Carvest takes a 900 MHz carrier from a 50 ohm antenna through an off-chip L-match, multiplies it
into the storage node `vstore`, clamps storage below 3.3 V, and regulates it down to the 1.20 V rail
`vrail` with power-good on `pg`. The multiplier and limiter are drawn (gdstk) and are simulated
from their extracted netlists, with capacitance only. The regulator's blocks are simulated from
their schematics with junction areas and estimated wire loads. Every figure below names its run.
The envelope model is not built yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `rf` | input | carrier from the L-match; inside the block it reaches only capacitor plates |
| `vss` | supply | ground |
| `vstore` | output | multiplier output and regulator supply, 20 pF of storage on the board side of the pin |
| `vrail` | output | regulated 1.20 V rail, 5 pF and up to 2 uA of load |
| `pg` | output | power-good in the rail domain, high once the rail passes 92% of its trimmed value |
| `trim0` to `trim3` | input | rail trim code, two's complement with `trim3` as the sign, driven from the rail domain |

## Blocks

| Block | Devices | Design |
|---|---|---|
| multiplier | series cap_mim_m3_1 from `rf`, a clamp of eight stacked pairs of nfet_03v3_nvt (w=10, l=0.9) from `vss`, three nfet_03v3_nvt diodes (w=4, l=0.9), two more 0.5 pF cap_mim_m3_1 | clamp stage and Dickson chain, Vn = n(Vi - Vd) with n = 4 counting the clamp |
| limiter | two pfet_g5v0d10v5 diodes, 12 Mohm res_xhigh_po, 6 um nfet_g5v0d10v5 trip, 6 Mohm pull-up, 12 um pfet_g5v0d10v5 shunt, 0.2 pF feed-forward | the stack trips a small device that turns a pfet shunt fully on near 2.5 to 3.1 V |
| reference | g5v0d10v5 beta multiplier, res_high_po, cascoded mirror, start-up | I0 = 25 nA (PTAT) on `nbias`, vref = Vgs + PTAT drop = 0.99 V at tt |
| amplifier | g5v0d10v5, 0.5 pF Miller capacitor with a 1 Mohm zero resistor, 3 Mohm and 1 pF on its vref input | NMOS pair with a PMOS mirror, NMOS common-source output against a 100 nA pull-up mirrored from a bias diode on `vstore`, a floor on the first stage's output, a fast pull-down and a gate hold until `nbias` is valid |
| follower | four nfet_05v0_nvt (w=50, l=1), four unit sinks | native source follower, 100 nA bleed |
| divider | res_xhigh_po, about 8 Mohm, pfet_01v8 trim switches | trim segments of 1, 2, 4 and 8% at the top, then `pgsense`, then `fb` |
| comparator | g5v0d10v5 latch, open drain, 20 nA pull-up, two 01v8 inverters | rises at about 93% and, with storage held high, falls at about 88% of the trimmed rail |

Every current sink in the regulator is the unit device (nfet_g5v0d10v5, w=1, l=8) on `nbias`,
repeated as separate instances for ratios. Two nanoampere pull-ups, in the reference's start-up and
in the amplifier's gate hold, are zero-Vgs nfet_05v0_nvt devices rather than g5v0d10v5, because no
g5v0d10v5-only pull-up of that size stays defined at dc. They are 5 V devices and see at most the
storage voltage.

## Operating modes

**Wake.** From discharged capacitors the carrier charges storage, and the regulator starts once
storage passes about 1.2 V. The gate hold keeps the pass gate at `vss` until the reference's
`nbias` is valid, so the rail cannot follow storage up. On the specification's ramp (storage 0 to
1.8 V in 1 us through 10 kohm) the rail is within 2% after 28.8 to 44.3 us and power-good rises after
24.9 to 44.2 us, once the rail has passed 94% to 98% of its final value. On a ramp to 3.3 V the rail
peaks at 1.165 to 1.216 V. The wake from the carrier itself at -6 dBm is a row of the envelope
model, which is not built yet.

**Regulation.** The rail is 1.20 V after trim, within 0.40% at tt, 1.39% at ss_cold and 2.84% at
ff_hot over -10 to +3 dBm and 0 to 2 uA, and it moves by under 0.1 mV from -7 to +3 dBm. The
regulator draws 0.83 to 0.87 uA at tt from 1.6 to 3.3 V of storage. The loop crosses unity at 42 to
110 kHz with 53.9 to 83.7 degrees of phase margin, measured by voltage and current injection at `fb`
and judged over every crossing up to 1 GHz. At ss_cold with storage at 1.6 V and 2 uA of load the
pull-up of the amplifier's output stage has only about 30 mV of headroom, so the loop's dc gain
falls to 19 dB there, and the rail still regulates.

**Carrier gaps and returns.** The current that lifts the pass gate is a mirror of `nbias`, so the
rail no longer follows a moving storage. A storage step from 1.6 to 3.3 V with a 1 us edge lifts
the rail to at most 1.259 V, the same step from dropout at 1.3 V to 1.257 V, and a fall from 3.3
to 1.6 V at 0.15 V/us lowers it to no less than 1.152 V. With the whole chain settled at -10 dBm
and 2 uA, a 5 us carrier gap leaves the rail at 1.178 V at tt and 1.206 V at ss_cold, and the
return at +3 dBm lifts the rail to at most 1.268 V and storage to at most 3.259 V. At ff_hot the
chain settles at only 2.11 V, and in the gap the 20 pF storage loses 5.9 uA, 2.9 uA of it back
through the multiplier's native diodes, so storage falls to 0.75 V and the rail to 0.741 V. That
row is unmet.

**Brown-out.** As storage falls slowly below the regulator's dropout, power-good falls at 86.3% to
87.4% of the rail (startup bench, storage ramped from 1.8 to 0.8 V). With storage held high and the
rail pulled down by its load, it falls at about 88% of the rail, because the falling trip sits
about 29 mV below `vref` to allow for `vref`'s sag at low storage.

The figures of this section are from the CI run of commit c5bd2ee (startup, storage, carrier,
rail, quiescent and loop benches), except the held-storage trip, which comes from the design notes
on the reference's sag at low storage (schematic, scratch decks).

## Input stage and L-match

`rf` reaches the multiplier only through a series cap_mim_m3_1, and the clamp conducts from `vss`
into the first node on every negative half cycle. No n+ junction is on `rf`, and the lowest stage
node goes 0.37 to 0.40 V below `vss` at the +3 dBm peak and 0.15 to 0.16 V at -10 dBm
(`nplus_min` of sense, CI run of commit c5bd2ee, extracted). A p+ guard ring on `vss` surrounds the
multiplier and an n-well ring on `vstore` surrounds that. Counting the clamp, the chain has four
diodes: a clamp on `vss` with the output held against `vss` always gives an even count.

The board match is a series coil of 110.45 nH with its loss resistance of 20.82 ohm (Q = 30) and a
shunt capacitor of 198.7 fF at the multiplier side, tuned at -10 dBm with 3.5 uA drawn from
storage on the extracted multiplier at tt. One set serves every corner. There the multiplier's
input is 13.40 kohm in parallel with 83.8 fF and the `rf` amplitude is 1.25 V (see `multiplier.md`).

## Trim

The code is chosen per process corner at 27 C from the regulator alone at the corner's storage
voltage and 1 uA of load, as the code whose rail lies nearest 1.20 V. The rail is linear in the code,
from -8% to +7% in steps of 0.97% to 1.01% (`step_max_pct`). Code 0 (all pins low, as while the
rail is down) is the centre. Untrimmed, the rail lies -2.38% (ff_hot) to +2.07% (ss_cold) from
1.20 V, and over the five mismatch samples at tt -3.17% to +2.03%, where the codes are -2 to 3
(rail bench, CI run of commit c5bd2ee). Over 30 samples at tt (`mismatch.md`, `make mismatch` at
commit 24bd49d) the untrimmed rail spans -5.25% to +3.97%, the codes -4 to 6, and the trimmed error
is at most 0.61%; untrimmed, power-good rises at 94.9% to 98.6% and falls at 85.1% to 89.7% of the
rail, and it is high 28.8 to 40.1 us after the start-up ramp.

![Rail against trim code](trim.png)

## Results

The rows of the three sign-off configurations in the CI run of commit c5bd2ee. In
`signoff/carvest.toml` the multiplier and limiter are extracted and the regulator is schematic.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Multiplier output at -10 dBm, 2 uA plus the regulator's draw | at least 1.6 V | 2.1067 V | ff_hot | met, extracted multiplier and limiter |
| Rail at -10 dBm and 2 uA, regulator fed through the fitted source | at least 1.14 V | 1.1667 V | ff_hot | met |
| Whole chain at -10 dBm and 2 uA, typical corner | 1.116 to 1.284 V | 1.1956 V | tt | met |
| Whole chain at -10 dBm and 2 uA | 1.116 to 1.284 V | 1.1666 V | ff_hot | met |
| Power-good level of the whole chain at -10 dBm and 2 uA | at least 1 V | 1.1666 V | ff_hot | met |
| Multiplier output at +3 dBm unloaded | at most 3.3 V | 3.0836 V | ss_cold | met, extracted multiplier and limiter |
| Rail error over -10 to +3 dBm and 0 to 2 uA, after trim | at most 7 % | 2.838 % | ff_hot | met |
| Rail error after trim, 5 fixed-seed mismatch samples | at most 7 % | 0.606 % | tt sample 2 | met |
| Rail change from -7 to +3 dBm at 2 uA | at most 25 mV | 0.08 mV | ff_hot | met |
| Untrimmed rail error at code 0 | reported | -2.38 to +2.07 % | over the corners | measured |
| Reference, amplifier, divider, bleed and comparator current | at most 2 uA | 0.865 uA | tt, 3.3 V | met |
| Rail within 2% after storage ramps 0 to 1.8 V in 1 us | at most 50 us | 44.35 us | ss_cold, 2 uA | met |
| Power-good high after the same ramp | at most 50 us | 44.17 us | ss_cold, 2 uA | met |
| Power-good high after the same ramp, 5 mismatch samples | at most 50 us | 37.47 us | tt sample 1 | met (project row) |
| Reference within 2% after a 1 ms supply ramp ends | at most 50 us | 0 us | every corner | met |
| Loop phase margin by double injection, worst crossing | at least 45 deg | 53.89 deg | ff_hot, 0 uA | met |
| Rail peak, storage 1.6 to 3.3 V with a 1 us edge | at most 1.284 V | 1.2590 V | ss_cold, 2 uA | met (project row) |
| Rail peak, storage 1.3 V (dropout) to 3.3 V | at most 1.284 V | 1.2569 V | ff_hot, 2 uA | met (project row) |
| Rail minimum, storage 3.3 to 1.6 V at 0.15 V/us | at least 1.116 V | 1.1519 V | ff_hot, 0 uA | met (project row) |
| Rail peak, storage 0 to 3.3 V in 1 us | at most 1.284 V | 1.2162 V | ss_cold, 2 uA | met (project row) |
| Rail through a 5 us carrier gap, whole chain from -10 dBm | at least 1.116 V | 0.7415 V | ff_hot | **missed** (project row, pending; 1.178 V at tt, 1.206 V at ss_cold) |
| Rail peak when the carrier returns at +3 dBm | at most 1.284 V | 1.2677 V | ss_cold | met (project row) |
| Storage peak when the carrier returns at +3 dBm | at most 3.3 V | 3.2592 V | ss_cold | met (project row) |
| Multiplier alone at -10 dBm into 20 pF and 400 kohm | at least 1.6 V | 2.0174 V | ff_hot | met, extracted |
| Limiter alone at +3 dBm, no load, multiplier's schematic as source | at most 3.3 V | 3.0842 V | ss_cold | met, extracted |
| Limiter, storage peak on a carrier step to +3 dBm from 2.5 V | at most 3.3 V | 3.2565 V | ss_cold | met, extracted (project row) |
| Limiter current at 2.0 V | at most 50 nA | 20.56 nA | ff_hot | met, extracted (project row) |
| Model: rail within 2% from discharged capacitors at -6 dBm | at most 100 us | no value | | not built (pending) |
| Model: power-good high from discharged capacitors at -6 dBm | at most 100 us | no value | | not built (pending) |
| Model against extracted transistors at -10 dBm and 2 uA | at most 5 % | no value | | not built (pending) |
| Stretch: multiplier output at -14 dBm and 2 uA, typical | at least 1.6 V | 1.3718 V | tt | missed (stretch) |
| Stretch: rail at -14 dBm and 2 uA, typical | at least 1.14 V | 1.1358 V | tt | missed (stretch) |

## Layout

| Cell | Size | Checks | Matching and isolation |
|---|---|---|---|
| multiplier | 115.2 um x 36.0 um | Magic and KLayout DRC clean, LVS match | clamp, capacitors and diodes in one row in chain order, every capacitor 16 um square with its bottom plate on `rf` or `vss`, p+ guard ring on `vss`, n-well ring on `vstore` |
| limiter | 78.7 um x 61.0 um | Magic and KLayout DRC clean, LVS match | shunt fingers beside the stack and trip device, resistors as serpentines above them, feed-forward capacitor's bottom plate on `vstore` |

![Multiplier layout](multiplier_layout.png)

![Limiter layout](limiter_layout.png)

## Start-up and loop

The plots are drawn by `make plots` from the run folders of the CI run of commit c5bd2ee.

![Start-up and brown-out](startup.png)

![Loop gain](loop.png)

## Moving to SKY130

The technique follows the UHF transponder supply of Jia, Ni, Shi and Dai ("A Novel Power Supply
Solution of a Passive RFID Transponder", section 2.1) and the front-end of Saleh, Osman, Hamdy, Zaki
and Elsemary ("Design of Low Power Analog Front-End for 13.56MHz RFID Transponder", sections III.A to
III.C). Both were designed in 0.35 um CMOS. The changes for SKY130 are these:

- The multiplier diodes are native nfet_03v3_nvt devices, whose threshold near 0 V replaces the
  low-threshold or gate-biased diodes of the source. The longest length bin (0.9 um) is used, because
  at 0.5 um the native device conducts about 18 uA/um in reverse. At ff and 70 C they still leak
  about 3 uA back from storage when the carrier stops.
- The source's odd multiplier drives its first diode from the input directly. On SKY130 that diode's
  n+ drain would swing below the substrate on every negative half cycle, so the first stage is a
  clamp from `vss` behind a series MIM, and the count becomes even (n = 4 counting the clamp).
- Storage reaches 3.3 V at +3 dBm, above the rating of the 1.8 V devices, so the limiter, reference,
  amplifier and comparator use g5v0d10v5 devices. Their thresholds (near 0.9 V for NMOS and 1.15 V
  for PMOS at ss and 0 C) leave no room for a cascode at 1.6 V and set an NMOS input window.
- The pass device is a native nfet_05v0_nvt source follower, whose low threshold gives the dropout
  that a 1.6 V storage needs.
- The divider uses res_xhigh_po (about 2 kohm per square) to keep its 0.15 uA in a small area. Its
  temperature coefficient is lost in ngspice, which matters little because only its ratio counts.
- vref is set at 0.99 V rather than at the zero-drift point near 1.15 V, because the power-good tap
  must sit below the trim section of the divider. The reference then drifts by 2.4% to 2.6% from
  27 C to the worse end of the temperature range (`vref_drift_pct` of the rail bench in the same CI
  run, schematic), which the rail error budget carries.
- Capacitors are cap_mim_m3_1 at 2 fF/um2.

## Limits of this release

The rows that are not met, and the parts not built yet, are listed in `signoff/pending`, which CI
prints: the envelope model and its rows, the carrier gap at ff_hot, the even stage count, the clamp
node's swing, the power-good falling trip, and the untrimmed rail at the resistor crossings
(`crossings.md`). The IP has no logic (the trim pins are static and
power-good is the comparator's output), so no logic bench, reset test or digital flow applies.
Notes on each design failure met so far are in `doc/failures/`.
