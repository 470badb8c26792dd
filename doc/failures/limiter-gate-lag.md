# Limiter gate lag after a high preset

A 400-cycle run at +3 dBm with `vstore` preset to 4.5 V ended with the storage near 0 V instead of at the clamp. Presets 0.2 V above the clamp ended 0.15 to 0.25 V below it.

The shunt gate is held by about 12 Mohm and roughly 0.2 pF of gate capacitance. The operating point of the preset puts the gate far above its settled value. The shunt then empties the 20 pF storage in tens of nanoseconds, the stack turns off, and the gate can only decay through the resistor, with a time constant near 2 us. Near the clamp the stack's own conductance shortens this to about 150 ns, which is still longer than the 100 averaged cycles.

The clamp figures are therefore taken from 1500-cycle runs preset near the answer, where the last 100 cycles move by under 5 mV. A 400-cycle run is not enough even from a close preset: at ss and 0 C a preset 12 mV under the clamp gave a mean of 3.289 V over the last 100 cycles against 3.212 V settled, because the stage nodes start off their own steady state and the gate follows slowly. No circuit change was made in this cut.

The redesigned limiter (see `limiter-rise-overshoot.md`) has a light sense gate. In a 6 us run from 2.9 V at ss and 0 C (extracted, with the first 1 um trip device) the mean storage moved by 15 mV after the first microsecond and by under 2 mV after the second. Its clamp bench still runs 1200 cycles, starts a second run at the first run's mean and accepts it once its last two windows of 100 cycles agree within 5 mV.
