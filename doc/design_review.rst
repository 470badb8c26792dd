Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases
through it at the worst corner. Each fault below was shown with a failing case. The table keeps the
case, its severity, the fix taken into the design and the row or run that covers it. A second
reading of the plan added the cases R1 to R3. The first circuit was then read as netlists and
waveforms, and a reading of the amended plan followed, which added the cases 11 to 19. Case R1 is
the same fault as case 11 and is closed with it. A reading of the signed-off design added the cases
20 to 27, a reading of the plan amended for the odd-stage multiplier added the cases 28 to 32, and
runs of the regulator alone on its drawn blocks added case 33.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start-up from 0 to 1.8 V in 1 us with the pass gate discharged. A subthreshold input pair
       slews at 2nUT·2πfc/β whatever its bias, so a loop crossing at 25 kHz needs 60 to 140 us.
       The rail pole had been placed at 95 kHz, but bleed and divider current put it near 300 kHz.
     - high
     - Loop crossing near 100 kHz, and the pass gate held low until the bias is valid. The first
       slew aid left with the amplifier's redesign, and case 22 brings one back.
     - ``startup_rail`` and ``startup_pg`` at every corner and at 0 and 2 uA. ``peak_mv`` is
       printed by the startup bench.
   * - 2
     - ``limiter_vmult`` at +3 dBm unloaded. At the clamp two presets relax to one level within a
       few cycles, so a straight line through them finds no crossing, or one near 43 V.
     - high
     - The net current into storage is taken with the limiter and regulator inside. The settled
       output is found by secant steps on the preset, and read directly where two presets relax
       to one level. Fits on points under 20 mV apart, with a resistance that is not positive, or
       with a crossing outside the presets fail the run.
     - ``limiter_vmult`` at every corner. Unit tests of the search and fit (``tests/test_measure.py``)
       on a bent source, in both orders, and on degenerate and garbled points.
   * - 3
     - A reference whose start-up circuit never fires on a 1 ms ramp is "within 2% of its final
       value" at once, so ``settle_us`` reads 0. A stuck core draws 0.1 uA and passes ``quiescent``.
     - high
     - ``reframp`` settles into a band around the vref that the same corner reaches after a 1 us
       ramp, and prints nothing when that vref is out of range or the slow one never enters the
       band. ``quiescent`` prints its current only with vref and the rail in range.
     - The planted fault ``no_startup`` removes the start-up device and must fail
       ``reference_slow_start``. Unit tests in ``tests/test_post.py`` cover stuck references.
   * - 4
     - Trim switches at the bottom of the divider only raise the rail, step from 0.65% to 3.8%,
       and move the power-good trip point from 88.8% to 95.9% of the rail with the code.
     - high
     - Trim section at the top of the divider, binary segments of 1.0% shorted by pfet_01v8
       switches, offset binary from one rail-powered inverter on the sign bit, so the power-good
       ratio does not depend on the code.
     - ``rail`` prints ``step_max_pct`` over the 16 codes. ``function_pg`` at every corner with the
       corner's code.
   * - 5
     - ``rail_error`` at ff_hot and ss_cold after a 27 C trim. A PTAT vref in the PMOS window
       drifts +14% at 70 C.
     - high
     - vref near 1.0 V in the NMOS window, set near the NMOS gate voltage extrapolated to 0 K, and
       NMOS input pairs.
     - ``rail_error`` at every corner and in mismatch. ``rail`` prints ``vref_drift_pct`` from 0 to
       70 C.
   * - 6
     - ``model_agreement`` at -10 dBm. Linear interpolation in dBm or in watts between -14 and
       -8 dBm is 7% to 17% off before any other error.
     - medium
     - The model's multiplier is the fitted law n(Vi - Vd) with Vi proportional to 10^(P/20).
     - The law's fit is unit-tested on synthetic points (``tests/test_law.py``, and the model's
       own fit in ``tests/test_envelope.py``). ``model_agreement`` at every corner, from the
       model bench, which fits at -14, -8, -6 and -4 dBm only, with storage held under the
       limiter's knee.
   * - 7
     - ``quiescent`` at 3.3 V with the top level in the bench, whose limiter sinks tens of uA.
     - medium
     - A ``regulator`` level without the limiter for every regulator-only bench.
     - ``quiescent`` at 1.6, 2.0 and 3.3 V.
   * - 8
     - At +3 dBm with storage at 3.3 V, a comparator core from storage would drive 01v8 gates
       beyond their rating.
     - medium
     - g5v0d10v5 open drain against a current-limited pull-up to the rail, then 01v8 inverters
       from the rail.
     - ``sense`` prints ``lv_gate_max``, the highest voltage on any 01v8 gate of the chain.
   * - 9
     - ``sensitivity_rail`` judged on an untrimmed rail at a corner 6% low.
     - medium
     - One trim search, run first by every RF bench per corner and sample, whose code is printed
       and applied.
     - ``sense`` and ``rail`` print ``code``.
   * - 10
     - One CI run over its CPU budget at 60 to 90 s per RF run.
     - medium
     - Only storage is preset, since the regulator's nodes take their settled values from the
       operating point at that storage voltage. Each point is found by held runs from the
       storage that the same corner, power and load settled to before, with a first step of
       5 mV on the limiter's knee, and the whole chain's free run at the settled point is made
       only where a bench reads it (``sense``).
     - The README records the CPU time and the wall time of one whole CI run, and every RF
       bench prints its own ``cpu_s``.
   * - R1
     - Regulating at -10 dBm, the carrier steps to +3 dBm and storage rises 1.7 V at 0.3 V/us.
       The Miller capacitor drags the pass gate up and the rail towards 2.6 V.
     - high
     - The amplifier's fast pull-down trips from its own input pair, skewed to fire about 75 mV
       above vref, and discharges the pass gate. A step from 1.6 to 3.3 V in 5 us still lifts
       the rail to 1.44 to 1.60 V in the block-level runs of the schematic made while designing.
     - Closed with case 11.
   * - R2
     - A power-good output stuck high follows the rail through two inverters and passes
       ``function_pg`` and ``startup_pg``.
     - high
     - The startup bench prints ``t_pg_us`` only when power-good rose with the rail above 90% of
       its final value and fell between 84% and 90% as storage ramps down afterwards.
     - ``startup_pg`` at every corner. Unit tests in ``tests/test_post.py`` with a power-good that
       follows the rail and one that falls late.
   * - R3
     - The fitted source already carries the regulator's draw and is then loaded by the regulator
       again, so a chain settling at 1.65 V is judged near 1.45 V.
     - high
     - The regulator's draw, swept over storage voltage in the same bench, is added back to each
       run's net current before the source of the multiplier and limiter is fitted.
     - ``sensitivity_rail`` and ``rail_error``. Unit test in ``tests/test_chain.py``.
   * - 11
     - The whole chain settled at -14 dBm (storage 1.70 V, tt, 2 uA) with the carrier stepped to
       +3 dBm. Storage rises at 1.5 V/us and the pass gate follows it, so the rail peaks at 1.80 V.
       The PMOS second stage from ``vstore`` has its gate held by the Miller capacitor.
     - high
     - The second stage is an NMOS common source against a pull-up mirrored from a bias diode on
       ``vstore``, so the current that lifts the pass gate is set by ``nbias``. A small capacitor
       from ``vstore`` to the first stage's output and one on the gate absorb the pass device's
       drain overlap, the amplifier follows a filtered ``vref``, and a floor on the first stage's
       output keeps the gate from overshooting after dropout.
     - Project rows ``storage_rise``, ``storage_rise_dropout`` and ``startup_peak`` at every corner
       and at 0 and 2 uA, ``carrier_return`` on the whole chain.
   * - 12
     - Loop gain by series voltage injection at ``fb`` (about 1.2 Mohm) into the amplifier's
       0.1 pF input. The ratio climbs back to +12 dB above 3 MHz and only the first crossing is
       taken, so a real second crossing would pass unseen.
     - medium
     - Voltage and current injection at the same break, T = (Tv Ti - 1)/(Tv + Ti + 2), swept to
       1 GHz. The worst margin over every unity crossing is judged, and no margin is printed when
       the gain is at or above unity at the top of the sweep.
     - ``phase_margin`` at every corner. Unit tests in ``tests/test_loop.py`` on a loop solved by
       nodal analysis, where the voltage ratio alone is wrong.
   * - 13
     - ``rf`` was the first diode's n+ drain and swung 1.1 to 1.6 V below ``vss``, so at +3 dBm an
       estimated several hundred microamps of electrons entered the substrate beside nanoamp
       branches. No simulated row sees it.
     - high
     - The first stage is a clamp: a series cap_mim_m3_1 from ``rf`` and native clamp devices
       from ``vss``. A p+ guard ring on ``vss`` surrounds the multiplier and an n-well ring on
       ``vstore`` surrounds that. The clamp's node still swings 0.35 to 0.37 V below ``vss`` at
       +3 dBm against the aim of 0.3 V, and a clamp on ``vss`` makes the stage count even (n = 6);
       both stand in ``signoff/pending``.
     - ``sense`` prints ``nplus_min`` at every corner. The rings are in the layout and its LVS.
   * - 14
     - A MIM capacitor's bottom plate on a stage node loads that node with its substrate
       capacitance.
     - medium
     - Bottom plates (metal3) on ``rf`` for the series and coupling capacitors and on ``vss`` for
       the holding capacitor, top plates on the stage nodes.
     - ``sensitivity_vmult`` on the extracted netlist and the ``output`` row of
       ``signoff/multiplier.toml``.
   * - 15
     - The L-match was designed on the schematic's input capacitance, and extraction adds
       capacitance at ``rf``.
     - low
     - The match is tuned again on the extracted multiplier at tt, and one set serves every
       corner.
     - ``sensitivity_vmult`` on the extracted netlist. The values are in the datasheet.
   * - 16
     - A carrier gap at 2 uA: storage falls at 0.15 V/us, the PMOS second stage turns off as
       ``vstore`` falls past its held gate, and the rail sags from 1.204 to 0.987 V.
     - high
     - As case 11. The pull-up follows ``vstore`` because it is a mirror from a diode on it. At
       ff and 70 C the native diodes' reverse current emptied storage in a 5 us gap, so every
       chain diode is a stacked pair and the count is six (the note on the carrier gap at ff and
       70 C).
     - Project row ``storage_fall`` at every corner and at 0 and 2 uA, and ``carrier_gap`` on the
       whole chain.
   * - 17
     - A pull-down on the pass gate alone fights an output PMOS that the Miller capacitor holds on,
       tens of microamps for 15 to 20 us, more than the multiplier gives.
     - high
     - As case 11. No pull-down is needed to hold the rail on a storage step.
     - The storage rows, ``quiescent`` and ``phase_margin``.
   * - 18
     - The limiter's shunt gate (about 0.2 pF on 12 Mohm) lags a storage rise of 1 to 1.5 V/us,
       and with the clamp stage the rise is several volts per microsecond.
     - medium
     - The stack drives a small trip device, which pulls the gate of a pfet shunt down against
       6 Mohm, and a 0.2 pF MIM from ``vstore`` lifts the stack's node while storage rises.
     - Project row ``rise_peak`` of ``signoff/limiter.toml`` at every corner, and
       ``carrier_storage`` on the whole chain.
   * - 19
     - Transient rows written as "in band throughout" fail every design whose rail starts low.
     - medium
     - The step rows judge the rail's peak and print the time back within 2%. Only the fall and
       the gap judge a minimum.
     - The rows' definitions in ``signoff/carvest.toml``.
   * - 20
     - The specification names an odd-stage multiplier, and the clamp stage of case 13 made the
       count even (n = 6), since a chain whose first diode sits on ``vss`` and whose output is
       held against ``vss`` always has an even count.
     - high
     - The odd pump of the source paper: ``rf`` drives the first stacked pair, ``n1`` is held,
       even nodes couple to ``rf`` and storage is the last node, n = 7. Case 13's clamp is gone,
       and the injection it kept off ``rf`` is bounded and collected (cases 28 and 31).
     - The count in ``spice/multiplier.spice`` and the multiplier's LVS (20 devices). Every RF
       row and the ``output`` row of ``signoff/multiplier.toml`` on the extracted seven-stage
       cell. ``sense`` prints ``rf_min`` and ``isub_ua``.
   * - 21
     - Power-good rose at 94.9 to 98.6% of the settled rail at tt over 30 mismatch samples and at
       up to 98.9% at the range crossings, so a die whose rising trip lies above its own rail would
       never raise ``pg``.
     - high
     - On a slow storage ramp the comparator itself rose at 93%, and the rest was delay on the
       start-up ramp. The latch's tail is doubled, its output stage and ``od`` pull-up are faster,
       and two units of ``xm7`` are removed, so the trip is near 91% on the slow ramp and 92 to 93%
       on the start-up ramp, falling near 87%, whatever the code (the note on power-good rising
       late on the start-up ramp).
     - Project rows ``pg_rise`` and ``pg_rise_mismatch`` (at most 95% on a 5 mV/us storage ramp)
       and ``pg_rise_startup`` and ``pg_rise_startup_mismatch`` (at most 96% on the start-up
       ramp), at every corner, with 5 mismatch samples at tt, ss_cold and ff_hot. ``make
       mismatch`` records 30 samples at tt and 10 at ss_cold and ff_hot.
   * - 22
     - Start-up at ss_cold took 44.35 us and 53.5 us in one of ten mismatch samples. About 18 us
       passed before the reference ran, and the pass gate then slewed at about 40 mV/us on the
       100 nA pull-up, since the slew aid had left with the amplifier's redesign.
     - high
     - The reference's kick release is weaker, so the start-up holds until ``nbias`` is near its
       final value (the note on start-up held back by the reference). A slew aid is back: a pair
       skewed against the fast pull-down and a dead zone of half its tail feed a mirror of eight
       diode units into the pass gate, only while ``fb`` is about 75 mV below ``vref``. It copies
       a tail from ``nbias``, so it cannot follow ``vstore``.
     - ``startup_rail`` and ``startup_pg`` at every corner and both loads, and the project rows
       ``startup_rail_mismatch`` and ``startup_pg_mismatch`` with 5 mismatch samples at tt,
       ss_cold and ff_hot. The storage-step rows, ``quiescent`` and ``phase_margin`` hold with
       the aid in place.
   * - 23
     - No rail row saw storage at 1.6 V, since at -10 dBm storage sits at the limiter's knee
       (2.45 to 3.05 V). The loop's dc gain at ss_cold, 1.6 V and 2 uA was 18.9 dB at code 0.
     - medium
     - A regulator-alone bench at 1.6 V of storage and the corner's code, which prints the
       pull-up's headroom, the pass device's gate-source voltage and the loop's dc gain.
     - Project row ``headroom_rail`` (rail at least 1.14 V at 1.6 V of storage, every corner,
       0 and 2 uA) on the ``headroom`` bench.
   * - 24
     - The carrier bench stopped 1.7 us after the carrier returned, inside the loop's first
       undershoot, and the ff_hot gap minimum had 27 mV of margin.
     - medium
     - The watch goes on for 20 us after the return with the regulator alone, fed from the
       fitted +3 dBm source and preset to the chain's state at the end of the keyed run.
     - ``carrier_gap`` and ``carrier_return`` judged over the whole watch. The carrier bench
       prints the time back within 2% and the hold-up time from the settled -10 dBm state.
   * - 27
     - Comments that the figures did not support: the divider's switch widths, the limiter's
       leakage, the amplifier's ``d1`` floor, and a failure note on a slew aid that no longer
       existed.
     - low
     - Mended against the printed figures (the limiter's ``leak`` bench, the startup bench's
       probes of ``d1``), and the note on the old aid's limit cycle says what the new aid does.
     - Reading.
   * - 25
     - The model's law was fitted on runs whose storage sat at the limiter's clamp (rms residual
       0.28 to 0.50 V), so ``model_agreement`` at -10 dBm compared two clamps.
     - medium
     - The law is fitted on the multiplier alone with storage held under 2.2 V, at -14, -8, -6
       and -4 dBm, never -10 dBm, with n the netlist's count. ``law_rms_v`` is printed.
     - Project rows ``model_alone_agreement`` (every corner) and
       ``model_alone_agreement_typical`` (-14 dBm at tt): the model's multiplier alone against the
       extracted cell into 20 pF and 400 kohm, within 5 %.
   * - 26
     - Near the regulator's start (storage about 1.2 to 1.3 V) the regulator's draw changes
       steeply with storage, the fitted source's slope can come out negative, and ``sense``
       stopped after printing ``vmult``.
     - medium
     - ``sense`` prints every figure of the search and of the final whole-chain run before it
       fits the source, and where the tangent has no positive resistance it takes a line over
       0.3 V of runs or the chain's own output resistance, printed as ``rail_method``.
     - Unit tests with a draw that steps 10 mV above the settled point, and ``make sweep-sense``
       (-20 to +3 dBm at tt), recorded in ``doc/sense-sweep.md``.
   * - 28
     - The amended plan put the swing of ``rf`` below ``vss`` at 0.37 to 0.46 V with the law's Vd
       at the clamp. With the stacked pair's Vd of 0.37 to 0.62 V, Vi = Vstore/n + Vd is 0.85 to
       1.0 V for any odd count.
     - high
     - No aim on the swing. ``rf_min`` and ``isub_ua`` are figures, the injection is collected
       (case 31), and n is chosen for sensitivity and the stretch.
     - ``sense`` prints ``rf_min``, ``isub_ua`` and ``vmult_isub`` at -10 and +3 dBm at every
       corner; ``make fit`` over odd counts.
   * - 29
     - A limiter shunt from ``rf`` to ``vss`` conducts on every negative peak (NMOS), never turns
       on below 1.3 to 1.6 V (PMOS on ``vstore``), and conducts at wake either way.
     - high
     - The limiter stays a shunt on storage.
     - The locked ``clamp`` row and the carrier rows, unchanged.
   * - 30
     - A shunt at ``rf`` only stops the charging on a carrier return, so storage falls slowly, and
       its own loop has little phase margin.
     - high
     - As case 29.
     - As case 29.
   * - 31
     - Electrons injected at ``rf`` are collected by the nearest reverse-biased n region. An
       n-well ring on ``vstore`` beside the first diode would be a lateral NPN that draws them from
       storage, where no row sees it.
     - medium
     - An n-well ring tied to ``vss`` directly round the first diode, a p+ ring on ``vss`` round
       that, and the ``vstore`` ring only outside both, no nearer than 11.1 um.
     - ``sense`` prints ``vmult_isub``, the output at -10 dBm with ``isub_ua`` also drawn from
       storage. The rings are in the layout plot, its DRC and LVS, and ``tests/test_layout.py``.
   * - 32
     - "Odd nodes coupled, even held" is the clamp chain's pattern and loses the odd stage with
       ``rf`` on the first diode. A free fit of n returns dVn/dVi, 0.6 to 0.8 times the count.
     - medium
     - ``n1`` held, even nodes coupled, storage last and held. The count is read from the netlist
       and LVS. Vd is fitted at each known odd n and the free slope printed beside it.
     - The netlist's diode count between ``rf`` and ``vstore``, and ``make fit``.
   * - 33
     - With the drawn blocks, ``pg`` falls on a carrier loss only once the rail nears half its
       value at ss_cold. A 0 to 2 uA load step drops the rail below 1.116 V at ff_hot.
     - medium
     - None yet.
     - ``signoff/pending`` only.
