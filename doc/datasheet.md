# Carvest datasheet

Carvest takes a 900 MHz carrier from a 50 ohm antenna through an off-chip L-match and multiplies it
into the storage node `vstore`. A limiter clamps storage below 3.3 V, and a regulator running from
storage makes the 1.20 V rail `vrail` and the power-good output `pg`. Every figure below is from
ngspice on the SKY130 schematic with junction areas and estimated wire loads. The multiplier and
limiter are not drawn yet, so the rows that the specification sets on extracted transistors are
judged on the schematic here. The envelope model is not built yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `rf` | input | carrier from the L-match, with a dc path to `vss` through the board coil |
| `vss` | supply | ground |
| `vstore` | output | multiplier output and regulator supply, 20 pF of storage on the board side of the pin |
| `vrail` | output | regulated 1.20 V rail, 5 pF and up to 2 uA of load |
| `pg` | output | power-good in the rail domain, high once the rail passes 92% of its trimmed value |
| `trim0` to `trim3` | input | rail trim code, two's complement with `trim3` as the sign, driven from the rail domain |

## Blocks

| Block | Devices | Design |
|---|---|---|
| multiplier | five nfet_03v3_nvt diodes (w=2, l=0.9), four 0.5 pF cap_mim_m3_1 | odd-stage Dickson chain, Vn = n(Vi - Vd) with n = 5 |
| limiter | two pfet_g5v0d10v5 diodes, 12 Mohm res_xhigh_po, 60 um nfet_g5v0d10v5 shunt | the stack current across the resistor turns the shunt on near 3 V |
| reference | g5v0d10v5 beta multiplier, res_high_po, cascoded mirror, start-up | I0 = 25 nA (PTAT) on `nbias`, vref = Vgs + PTAT drop = 0.99 V at tt |
| amplifier | g5v0d10v5, 0.5 pF Miller capacitor with a 1 Mohm zero resistor | NMOS pair, PMOS common-source output, a skewed second pair as slew aid, a fast pull-down and a gate hold until `nbias` is valid |
| follower | four nfet_05v0_nvt (w=50, l=1), four unit sinks | native source follower, 100 nA bleed |
| divider | res_xhigh_po, about 8 Mohm, pfet_01v8 trim switches | trim segments of 1, 2, 4 and 8% at the top, then `pgsense`, then `fb` |
| comparator | g5v0d10v5 latch, open drain, 20 nA pull-up, two 01v8 inverters | rises at about 92% and falls near 87% of the trimmed rail |

Every current sink in the regulator is the unit device (nfet_g5v0d10v5, w=1, l=8) on `nbias`,
repeated as separate instances for ratios. Two nanoampere pull-ups, in the reference's start-up and
in the amplifier's gate hold, are zero-Vgs nfet_05v0_nvt devices rather than g5v0d10v5, because no
g5v0d10v5-only pull-up of that size stays defined at dc. They are 5 V devices and see at most the
storage voltage.

## Trim

The code is chosen per process corner at 27 C from the regulator alone at the corner's storage
voltage and 1 uA of load, as the code whose rail lies nearest 1.20 V. The rail is linear in the code,
from -8% to +7% in steps of about 1%. Code 0 (all pins low, as while the rail is down) is the centre.

![Rail against trim code](trim.png)

## Results

The table is the specification's rows as judged by `signoff run signoff/carvest.toml` in the CI
run of commit 20c7fe3, on the schematic. Each worst value is over the three corners (tt at 27 C,
ss_cold at 0 C, ff_hot at 70 C) and the points that its row names.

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

## Start-up and loop

The plots are drawn by `make plots` from the run folders of the same CI run. On the 0 to
1.8 V ramp the rail settles to 2% in 17 to 23 us and overshoots by 1 to 11 mV, power-good rises
within 0.6 us of that, once the rail is above 97% of its final value, and on the slow storage
ramp-down it falls at 86% to 88% of the rail (startup bench, schematic).

![Start-up and brown-out](startup.png)

![Loop gain](loop.png)

## Moving to SKY130

The technique follows the UHF transponder supply of Jia, Ni, Shi and Dai ("A Novel Power Supply
Solution of a Passive RFID Transponder", section 2.1) and the front-end of Saleh, Osman, Hamdy, Zaki
and Elsemary ("Design of Low Power Analog Front-End for 13.56MHz RFID Transponder", sections III.A to
III.C). Both were designed in 0.35 um CMOS. The changes for SKY130 are these:

- The multiplier diodes are native nfet_03v3_nvt devices, whose threshold near 0 V replaces the
  low-threshold or gate-biased diodes of the source. The longest length bin (0.9 um) is used, because
  at 0.5 um the native device conducts about 18 uA/um in reverse.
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
prints. Notes on each design failure met so far are in `doc/failures/`.
