# Carvest datasheet

Carvest is the power section of a battery-free 900 MHz sensor patch on SKY130. It takes the reader's
carrier from a 50 ohm antenna through an off-chip L-match, multiplies it into the storage node
`vstore`, clamps storage below 3.3 V, and regulates it down to a trimmed 1.20 V rail `vrail` with
power-good on `pg`. It works from -10 dBm of available power and wakes within 100 us at -6 dBm. The
multiplier and limiter are drawn (gdstk) and every figure of theirs below comes from their extracted
netlists with capacitance only. The reference, amplifier, follower and comparator are drawn too, and
each is judged on its extraction by a configuration of its own, but the whole chain still simulates
every regulator block from its schematic with junction areas. There the drawn four carry no wire
estimates, while the divider, whose drawing is not adopted yet, and the nets between the regulator's
blocks keep estimated wire loads. Every regulator figure below comes from runs made before the four
were drawn, when every regulator block still carried its estimates. An envelope model in Verilog-A
stands in for the whole chain where a transistor run would be too long. Every figure names its run
and says whether it comes from the model, the schematic or an extracted layout.

```
 50 ohm  L-match        +------------+  vstore  +------------------- regulator -------------------+
 source --L(Q=30)--+--->| multiplier |---+----->| reference -> amplifier -> follower ------------+-|--> vrail
                   C    | odd, n = 7 |   |      |      (vref)                                    | |
                   |    +------------+ limiter  |                  +-- fb -- divider (trim3:0) -+ |
                  vss                  20 pF    |   comparator <-- pgsense     (rail domain out) -|--> pg
                                                +-------------------------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| `rf` | input | carrier from the L-match; inside the block it reaches only capacitor plates |
| `vss` | supply | ground and substrate |
| `vstore` | output | multiplier output and regulator supply, 20 pF of storage on the board side of the pin |
| `vrail` | output | regulated 1.20 V rail, 5 pF and up to 2 uA of load |
| `pg` | output | power-good in the rail domain, high once the rail passes about 91% of its value (92% to 93% on the 1 us start-up ramp), low again below about 87% of the rail on a slow fall of storage, and on a carrier loss only well after the rail has left its band (see `signoff/pending`) |
| `trim0` to `trim3` | input | rail trim code, two's complement with `trim3` as the sign, static, tied in the rail domain |

The IP contains no logic. The trim pins are static straps and power-good is the comparator's own
output, so nothing is clocked and no state is held outside the analog blocks. For that reason no
logic bench, Icarus reset test, OpenROAD flow or logic fault applies to Carvest.

## Blocks

| Block | Devices | Design |
|---|---|---|
| multiplier | seven diodes, each a stacked pair of nfet_03v3_nvt (w=4, l=0.9) with both gates on the anode, three holding and three coupling 0.5 pF cap_mim_m3_1 | odd AC/DC charge pump, `rf` on the first diode, `n1` held, Vn = n(Vi - Vd) with n = 7 |
| limiter | two pfet_g5v0d10v5 diodes, 12 Mohm res_xhigh_po, 6 um nfet_g5v0d10v5 trip, 6 Mohm pull-up, 12 um pfet_g5v0d10v5 shunt, 0.2 pF feed-forward | the stack trips a small device that turns a pfet shunt fully on near 2.5 to 3.1 V |
| reference | g5v0d10v5 beta multiplier, res_high_po, cascoded mirror, start-up | I0 = 25 nA (PTAT) on `nbias`, vref = Vgs + PTAT drop = 0.99 V at tt |
| amplifier | g5v0d10v5, 0.5 pF Miller capacitor with a 1 Mohm zero resistor, 3 Mohm and 1 pF on its vref input | NMOS pair with a PMOS mirror, NMOS common-source output against a 100 nA pull-up mirrored from a bias diode on `vstore`, a floor on the first stage's output, a fast pull-down, a slew aid and a gate hold until `nbias` is valid |
| follower | four nfet_05v0_nvt (w=50, l=1), four unit sinks | native source follower, 100 nA bleed |
| divider | res_xhigh_po, about 8 Mohm, pfet_01v8 trim switches | trim segments of 1, 2, 4 and 8% at the top, then `pgsense`, then `fb` |
| comparator | g5v0d10v5 latch on a 200 nA tail, open drain, pull-up of about 100 nA while `pg` is low, two 01v8 inverters | rises at about 91% and falls at about 87% of the rail on a slow storage ramp |

Every current sink in the regulator is the unit device (nfet_g5v0d10v5, w=1, l=8) on `nbias`,
repeated as separate instances for ratios. Two nanoampere pull-ups, in the reference's start-up and
in the amplifier's gate hold, are zero-Vgs nfet_05v0_nvt devices rather than g5v0d10v5, because no
g5v0d10v5-only pull-up of that size stays defined at dc. They are 5 V devices and see at most the
storage voltage.

## Operating modes

**Wake.** From discharged capacitors the carrier charges storage. The reference's start-up holds
until `nbias` is near its final value, and the gate hold keeps the pass gate at `vss` until then,
so the rail cannot follow storage up. The rail then follows the amplifier's filtered `vref`, and
while `fb` is more than about 75 mV below `vref` the slew aid adds up to eight units of its tail
current (about 200 nA) to the 100 nA pull-up on the pass gate. Power-good rises at 92% to 93% of
the rail on the start-up ramp. At -6 dBm and 2 uA the model puts the rail within 2% after 23.5 us
at tt, 44.7 us at ss_cold and 13.9 us at ff_hot, with power-good high 20.8, 39.7 and 12.0 us after
the carrier starts. On the regulator's own start-up ramp (storage 0 to 1.8 V in 1 us through
10 kohm, transistors) the rail is within 2% after 20.2 to 33.1 us and power-good rises after 15.4
to 30.7 us. Over 5 fixed-seed mismatch samples at each corner the rail takes at most 36.1 us and
power-good at most 34.4 us (ss_cold), and over 10 samples at ss_cold at most 37.8 and 35.5 us
(`mismatch.md`). On a ramp to 3.3 V the rail peaks at 1.165 to 1.216 V.

**Regulation.** The rail is 1.20 V after trim, within 0.39% at tt, 1.39% at ss_cold and 2.83% at
ff_hot over -10 to +3 dBm and 0 to 2 uA, and it moves by under 0.05 mV from -7 to +3 dBm. That band
holds for a steady load. A step of the load from 0 to 2 uA takes the rail below 1.116 V for a few
microseconds at ff_hot, where the trimmed rail sits lowest, and that case fails (listed in
`signoff/pending`). The regulator draws 1.02 to 1.07 uA at tt from 1.6 to 3.3 V of storage. At -10
dBm and 2 uA storage settles at 2.79 V at tt, 3.05 V at ss_cold and 2.46 V at ff_hot, each within a
few tens of millivolts of the limiter's clamp at that corner. The loop crosses unity at 41 to 109
kHz with 52.7 to 83.0 degrees of phase margin, measured by voltage and current injection at `fb` and
judged over every crossing up to 1 GHz.

**Headroom.** The binding case for the pass device is storage at 1.6 V with 2 uA drawn. The
headroom bench holds storage there with the regulator alone at the corner's code and gives a rail
of 1.1677 V (ff_hot) to 1.2198 V (ss_cold). At ss_cold and 2 uA the pass device's gate-source
voltage is 300 mV and the amplifier's pull-up keeps 81 mV across it, under 4 UT, so the loop's dc
gain falls to 32.3 dB (50.8 to 58.4 dB at the other points). At code 0 the loop bench reads 18.9 dB at the
same point. The rail still regulates.

**Carrier gaps and returns.** The current that lifts the pass gate is a mirror of `nbias`, so the
rail does not follow a moving storage. A storage step from 1.6 to 3.3 V with a 1 us edge lifts the
rail to at most 1.264 V, the same step from dropout at 1.3 V to 1.261 V, and a fall from 3.3 to
1.6 V at 0.15 V/us lowers it to no less than 1.151 V. With the whole chain settled at -10 dBm and
2 uA, the carrier bench keys a 5 us gap and a return at +3 dBm on transistors, then watches the
regulator alone for 20 us more, fed from the fitted +3 dBm source and preset to the chain's last
point. The gap leaves the rail at no less than 1.1749 V at tt, 1.2012 V at ss_cold and 1.1378 V at ff_hot, the return lifts the rail to at most
1.2548 V and storage to at most 3.158 V, and the rail is back within 2% of its level before the
gap 0.67 us (tt), 0.70 us (ss_cold) and 2.20 us (ff_hot) after the return. At ff_hot storage falls from 2.46 to 1.50 V in the gap, and the lowest
rail comes in the loop's first undershoot after the return. Each chain diode is a stacked pair
because at ff and 70 C the native diodes' reverse current from storage would otherwise empty it
(the note on the carrier gap at ff and 70 C).

A 5 us gap stands for one low pulse of a UHF reader's pulse-interval encoding (EPC UHF Gen2, ISO/IEC
18000-63). There the pulse width is at least 0.265 Tari and 2 us and at most 0.525 Tari, with Tari
from 6.25 to 25 us, so pulses run from 2 to 13.1 us and 5 us is the pulse of a Tari of about 10 to
19 us. With the carrier gone at the settled -10 dBm point and 2 uA drawn, storage alone holds the
rail above 1.116 V for 10.5 us at tt, 14.0 us at ss_cold and 7.0 us at ff_hot, which bounds the
longest pulse that the rail rides through at that corner. At ff_hot a pulse longer than 7 us, which
a Tari above about 13 us allows, takes the rail out of its band. Power-good falls after that (12.6,
16.0 and 9.3 us, regulator on its schematics), so it does not mark the rail's exit from its band in
a long gap. With the drawn reference, amplifier, follower, divider and comparator from their
extracted layouts, power-good falls later still, with the rail near half its value at ss_cold, and
that case fails (listed in `signoff/pending`). In the model at -6 dBm, gaps of 2 and 5 us leave the
rail in regulation at every corner. A 20 us gap empties storage below the reference's start voltage
at every corner, and the model's rail comes back through a new start-up with its full delay. That
restart was not run on transistors, whose reference may hold `vref` longer on its own capacitors.

**Brown-out.** As storage falls slowly below the regulator's dropout, the rail follows storage
down, and on the startup bench's 5 mV/us fall power-good falls at 86.7% to 87.9% of the rail
(84.7% to 89.8% over the mismatch samples of `mismatch.md`). On the same bench's slow rise it comes
back at 90.3% to 91.1%. With storage held high and the rail pulled down by its load it fell at
about 88% of the rail before the comparator's tail was doubled, which was not run again. The
reference leaves its band once storage is below 0.90 to 1.03 V.

The figures of this section are from the CI run of commit 9e98ec3 (startup, storage, headroom,
carrier, rail, quiescent, loop and model benches), except where a record or note is named.

## Results

The rows of the three sign-off configurations in the CI run of commit 9e98ec3 (`bash .ci/run` on
a clean clone). In `signoff/carvest.toml` the multiplier and limiter are extracted and the
regulator is schematic, a mixed run that signoff's own status calls "on the schematic". Each worst
value is over the three corners (tt at 27 C, ss_cold at 0 C, ff_hot at 70 C) and the points that
its row names.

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

Both drawn cells pass Magic's full DRC, KLayout's DRC and netgen's LVS in the same run. Three
planted faults are caught: the reference's start-up device removed (the reference's slow-start row
fails), the Miller capacitor drawn at 5 pF instead of 0.5 pF (the rail slews about four times slower
and the model's wake row fails) and the last coupling capacitor's strap to `rf` left out of the
multiplier's layout (LVS fails).

![Storage and rail against input power](power.png)

## Trim

The code is chosen per process corner at 27 C from the regulator alone at the corner's storage
voltage and 1 uA of load, as the code whose rail lies nearest 1.20 V. The rail is linear in the code,
from -8% to +7% in steps of 0.97% to 1.01% (`step_max_pct`). Code 0 (all pins low) is the centre.
Untrimmed, the rail lies -2.38% (ff_hot) to +2.07% (ss_cold) from 1.20 V, and over the five
mismatch samples at tt -3.36% to +1.94%, where the codes are -2 to 4 (rail bench, CI run of commit
9e98ec3, schematic). The 30-sample rail record of the earlier multipliers was not run again on
this design (`signoff/pending`). Untrimmed, over 30 samples at tt (`mismatch.md`), power-good rises
at 90.5% to 94.4% of the rail on the start-up ramp and at 88.7% to 93.7% on a slow rise, falls at
85.3% to 89.6%, and is high 19.8 to 25.5 us after the start-up ramp. At the resistor crossings
outside the corners the untrimmed rail reaches -7.8% and +6.3% (`crossings.md`).

![Rail against trim code](trim.png)

## Input stage and L-match

`rf` drives the first diode of the multiplier directly. Its anode and both gates are on `rf` and
its cathode is `n1`, which is held against `vss`, so the first diode is a peak detector. The block
has no dc path from `rf` to `vss`, and the first diode's average current flows out of `rf`, so the
antenna and the board's coil must return `rf` to ground at dc. The benches' board does so through
the coil and the 50 ohm source.

The board match is a series coil of 91.15 nH with its loss resistance of 17.18 ohm (Q = 30) and a
shunt capacitor of 242.9 fF at the multiplier side, tuned at -10 dBm with 3.5 uA drawn from
storage on the extracted seven-stage multiplier at tt, with the top cell's wire estimates (10 fF on
`rf`, 20 fF on `vstore`) in place. One set serves every corner. There the input at `rf`, wire
included, is 8.13 kohm in parallel with 98.9 fF and the `rf` amplitude is 1.03 V (see
`multiplier.md`). An earlier match tuned without the 10 fF wire estimate cost the four-stage
multiplier 1.4 uA of its 4.5 uA at ff_hot, -10 dBm and 2.1 V of storage
(`failures/lmatch-top-wire.md`).

## Injection at rf

With the odd pump, `rf` drives the first diode's n+ drain directly, so `rf` swings below `vss` and
that junction to the substrate is forward biased on every negative half cycle. No substrate is
simulated. ngspice returns the junction's current to the body pin and the extraction has no
substrate, so no row sees where the injected electrons go. The sense bench bounds the injection
instead, with three figures that have no limit:

| Figure | Unit | Meaning |
|---|---|---|
| `rf_min` | V | lowest voltage of `rf` over the last 100 cycles of the final whole-chain run |
| `isub_ua` | uA | mean forward current, over the same window, of every junction whose device has its drain or source on `rf`, from the devices' body currents (`ibd`, `ibs`) |
| `vmult_isub` | V | settled output with `isub_ua` also drawn from storage, as if every injected electron were collected from `vstore` |

The devices on `rf` are read from the multiplier's subcircuit in the netlist that is simulated, so
the schematic and the extracted cell are both covered. A device on `rf` whose junction current
cannot be read, one without junction areas and a netlist with no junction on `rf` all fail the
bench. `vmult_isub` is the settled output less `isub_ua` times `rout_kohm`, which is first order.
It holds only while that product is small against the output, and beyond that it reads low,
because the injection falls as storage falls.

| Corner, point | vmult (V) | rf_min (V) | isub_ua (uA) | vmult_isub (V) |
|---|---|---|---|---|
| tt, -10 dBm, 2 uA | 2.794 | -1.018 | 15.8 | 2.664 |
| ss_cold, -10 dBm, 2 uA | 3.048 | -1.052 | 23.4 | 2.727 |
| ff_hot, -10 dBm, 2 uA | 2.460 | -0.959 | 9.2 | 2.402 |
| tt, +3 dBm, 0 uA | 2.812 | -1.268 | 520 | 2.351 |
| ss_cold, +3 dBm, 0 uA | 3.065 | -1.281 | 541 | 2.572 |
| ff_hot, +3 dBm, 0 uA | 2.482 | -1.249 | 500 | 2.026 |
| tt, -14 dBm, 2 uA | 1.965 | -0.738 | 0.023 | 1.957 |

The figures are from the sense bench in the CI run of commit 99b8172 (extracted multiplier and
limiter, schematic regulator). At -10 dBm the injection is four to twelve times the load. The
first-order `vmult_isub` stays above the 1.6 V of the sensitivity row at every corner, and at the
limiter's knee (tt and +3 dBm) the limiter's shunt current would carry most of the extra draw.
At the knee `rout_kohm` is the slope of the held runs within 60 mV of the zero, and so depends on
which side of the knee they lie. Since commit 2eb0957 they lie from 30 mV below the zero to 5 mV
above it (0.9 to 13.8 kohm at -10 and +3 dBm), where before they reached 50 mV up the steep side
(0.24 to 41 kohm), so `vmult_isub` there moved by -0.37 to +0.65 V between the two runs.

At tt and 2 uA the injection grows steeply with input power: 0.023 uA at -14 dBm, 2.3 uA at
-12 dBm, 15.8 uA at -10 dBm, 86 uA at -6 dBm and 520 uA at +3 dBm (`sense-sweep.md`, extracted).
From -12 dBm up it is larger than the load, so where it is collected matters more than any row
shows. In the layout an n-well ring tied to `vss` surrounds the first diode 2.0 to 3.0 um from its
diffusion and collects the minority carriers at zero bias, a p+ ring on `vss` surrounds that, and
the multiplier's n-well ring on `vstore` lies outside both, at least 11.1 um from the first diode,
so that no lateral NPN draws the injected current from storage. These rings are drawn and pass DRC
and LVS, but their collection is not simulated.

## Rail through the fitted source

The rail row feeds the regulator alone from a source fitted to the chain's runs. Its resistance
is the tangent, within 80 mV of the settled output, of the multiplier's and limiter's own current,
which is each run's net current with the regulator-alone draw at that storage added back. Near
the regulator's start that draw steps between runs a few millivolts apart, and the tangent can
lose its sign. The bench then takes the next way that gives a positive resistance and prints it
as `rail_method`:

| rail_method | Source |
|---|---|
| 0 | tangent within 80 mV of the settled output |
| 1 | line through every run within 0.3 V of the settled output |
| 2 | the settled output behind the chain's own output resistance, with the regulator's draw there |

Every other figure of the bench is printed before the source is fitted. In the sweep above every
point from -20 to +3 dBm used method 0, and so did -14 dBm at ff_hot (`signoff sim` at commit
55e7a76, schematic).

## Envelope model

`model/carvest.va` is compiled by OpenVAF (`make build`) into `build/carvest.osdi`. Its ports are
`pin`, `vstore`, `rail`, `pg` and `vss`. Input power in dBm is the voltage on `pin`, so a carrier
pattern is a PWL source, and a gap is -100 dBm. Storage and the rail's load are outside the model,
as they are outside the IP. Every state is a continuous-time node, because OpenVAF has no working
events.

| Part | Equation | Parameters |
|---|---|---|
| multiplier | I = max(Voc - V, 0)/Rout - ileak V^mleak, Voc = n(Vi - vd), Vi = vi0 10^(P/20), Rout = rpump + rdiode/Vi^2 | n, vi0, vd, rpump, rdiode, ileak, mleak |
| limiter | I = glim V + gclamp vsoft ln(1 + exp((V - vclamp)/vsoft)) | glim, vclamp, vsoft, gclamp |
| reference | a state that passes its threshold tref after storage exceeds vstart, and resets below it | vstart, tref |
| loop | the rail steps to jump times its target, then follows it with one pole at the crossing fc and a slew limit srate, never above storage less vdo | vrail, jump, fc, srate, vdo |
| power-good | a hysteresis state whose threshold moves from pgon to pgoff of vrail as it rises, time constant tpg | pgon, pgoff, tpg |
| draw | iq0 + giq (V - vq) from storage, with the rail's load current | iq0, giq, vq |

The `model` bench fits every parameter at its own corner and then runs the compiled model. The
multiplier's law and output resistance come from runs of the multiplier alone, with no limiter and
with the top cell's wire estimates, at -13, -12, -8 and -7 dBm, and storage is held under the
limiter's knee in every one of them. At each power the held storage takes presets 0.2 V apart
on a ladder from 3.0 V down, and the two neighbouring presets that bracket the storage at which
the multiplier would hold 400 kohm (the load of the multiplier's own row), or the top two where
that storage lies above 3.0 V, are kept. The walk starts at the upper preset of the pair that the
CI run of commit 46be0df found at the same corner and climbs while its preset already carries
the load, so it keeps the pair of a walk from the top in two or three runs. The line through their net currents, with the leakage added back, gives the open-circuit
voltage and resistance at that power, and least squares on relative error fit the law to the four.
-10 dBm is never a fitted point. Higher powers are left out. Held under the knee, the multiplier
there delivers several times its load current, where the line's open-circuit voltage no longer
grows with Vi as the law does, and the chain at those powers sits at the clamp, where the law
hardly moves storage. The leakage with no carrier comes from a dc sweep of the multiplier alone,
and the soft clamp from a slow storage ramp on the extracted limiter alone, through 0.3 and 30 uA.
The regulator's parameters come from regulator-alone runs at the corner's trim code and 2 uA: a
storage ramp, hold and slow fall (start delay, start step, slew, dropout, start voltage and the
two power-good trips), three settled points (draw), and the loop bench's double injection
(crossing). The bench then runs the model from discharged capacitors at -6 dBm for the wake, with
carrier gaps of 2, 5 and 20 us after 300 us, sweeps input power from -14 to +3 dBm at 2 uA, and
finds the model's storage at -10 dBm and 2 uA. The whole transistor chain at -10 dBm and 2 uA is
then settled by the search of the sense bench, from the same start, for the agreement row (in the
CI run of commit 3a4b732 that search started from the model's answer).
Last, the multiplier alone at -10 dBm through the board match into 20 pF and 400 kohm, with the
wire estimates that its law was fitted with, is settled by the search of the drive bench for the
agreement row where the limiter is off, and so is -14 dBm at tt. The model's side of that row is
the compiled model with `alone` set to 1, which leaves only the multiplier on storage (the
parameter is 0 by default and is never fitted).

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| vi0 | 0.443 | 0.469 | 0.406 | V |
| vd | -0.397 | -0.375 | -0.431 | V |
| rpump | 85.2 | 82.1 | 96.7 | kohm |
| rdiode | 2.51 | 2.87 | 2.02 | kohm V^2 |
| ileak, mleak | 0.20, 0.024 | 0.046, 0.020 | 0.76, 0.033 | uA, 1 |
| vclamp, vsoft | 2.811, 6.3 | 3.066, 5.0 | 2.478, 9.1 | V, mV |
| vrail | 1.197 | 1.218 | 1.164 | V |
| tref | 4.1 | 13.0 | 1.2 | us |
| srate | 0.051 | 0.034 | 0.079 | V/us |
| fc | 84.0 | 41.5 | 109.8 | kHz |
| vdo | 0.185 | 0.250 | 0.098 | V |
| vstart | 0.962 | 1.025 | 0.902 | V |
| pgon, pgoff | 0.924, 0.874 | 0.931, 0.879 | 0.930, 0.866 | of vrail |
| iq0 at vq | 1.03 at 2.0 | 0.85 at 1.6 | 1.36 at 3.3 | uA at V |
| law rms residual | 0.108 | 0.145 | 0.091 | V |
| output resistance rms residual | 4.1 | 6.1 | 3.2 | % |
| model storage at -10 dBm, 2 uA | 2.7909 | 3.0276 | 2.4557 | V |
| transistor storage, same point | 2.7940 | 3.0479 | 2.4589 | V |
| agreement, whole chain | 0.11 | 0.67 | 0.13 | % |
| model, multiplier alone at -10 dBm into 400 kohm | 2.4239 | 2.3885 | 2.4198 | V |
| transistors, same point | 2.5591 | 2.5412 | 2.5295 | V |
| agreement, multiplier alone | 5.28 | 6.01 | 4.34 | % |
| agreement, multiplier alone at -14 dBm | 4.00 | not run | not run | % |
| model bench, one core | 290 | 247 | 286 | s |

The parameters are those of the model bench in the CI run of commit 9e98ec3, with the seven-stage
multiplier and the limiter extracted. The law is fitted from runs of the multiplier alone with
storage held on a ladder from 3.0 V down in 0.2 V steps, at -13, -12, -8 and -7 dBm, never at
-10 dBm. At each power the ladder stops at the two presets that bracket the storage at which the
multiplier would hold 400 kohm, and the line through their net currents gives that power's
open-circuit voltage and resistance. The fitted vd comes out negative, so the law is a straight-line
fit of the open-circuit voltage over that span rather than a diode drop, and it bends away from the
transistors between the fitted powers: the model's multiplier alone reads 4.3% to 6.0% low at
-10 dBm, over the 5% of its project row at tt and ss_cold (three attempts in
`failures/model-law-at-clamp.md`). With the limiter on, storage at -10 dBm sits at the clamp and
the locked agreement row holds within 0.67% (CI run of 9e98ec3). At -14 dBm at tt the model's multiplier alone gives
1.6434 V against 1.5802 V on transistors. The bench time was taken while the CI run's other
benches shared the machine.

![Start-up, brown-out and slow rise](startup.png)

![Loop gain](loop.png)

The plots are drawn by `make plots` from the run folders of the CI run of commit 9e98ec3. The
start-up, loop and trim plots are of the schematic regulator, the power plot of the model (lines)
and the extracted chain (points), and the wake and keyed plots of the model.

## Moving to SKY130

The technique follows the UHF transponder supply of Jia, Ni, Shi and Dai ("A Novel Power Supply
Solution of a Passive RFID Transponder", section 2.1) and the front-end of Saleh, Osman, Hamdy, Zaki
and Elsemary ("Design of Low Power Analog Front-End for 13.56MHz RFID Transponder", sections III.A to
III.C). Both were designed in 0.35 um CMOS. The changes for SKY130 are these:

- The multiplier diodes are native nfet_03v3_nvt devices, whose threshold near 0 V replaces the
  low-threshold or gate-biased diodes of the source. The longest length bin (0.9 um) is used, because
  at 0.5 um the native device conducts about 18 uA/um in reverse. At ff and 70 C single diodes
  still leak about 3 uA back from storage when the carrier stops, so every chain diode is a
  stacked pair, which brings that to 0.97 uA at 1.9 V.
- The source's odd multiplier drives its first diode from the input directly, and so does Carvest.
  On SKY130 that diode's n+ junction on `rf` swings below the substrate on every negative half
  cycle, so it injects electrons into the substrate. The injection is measured (`rf_min`,
  `isub_ua`) and collected by an n-well ring on `vss` and a p+ ring round the first diode, with the
  storage's n-well kept outside both. An earlier cut put a clamp stage in front of the chain
  instead, which made the count even.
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

The items that are not settled are listed in `signoff/pending`, which CI prints. One is a row of
`signoff/carvest.toml`: the model's multiplier alone reads 4.3% to 6.0% low against the extracted
cell at -10 dBm into 400 kohm, against 5% (three recorded attempts in
`failures/model-law-at-clamp.md`). The others are not rows: the power-good falling trip, which lies
within about a point of the planned 87%, power-good's late fall when the carrier stops, the rail's
dip below its band when the load steps from 0 to 2 uA at ff_hot, the untrimmed rail at the resistor
crossings (`crossings.md`), the drawn regulator blocks, which the whole chain does not simulate yet,
the divider's drawing, which is not adopted yet, the comparator's tap ring, and the CPU time of one
CI run. Notes on each design failure met so far are in `doc/failures/`.
