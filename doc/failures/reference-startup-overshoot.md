# Reference overshoot on a fast storage ramp

On the 0 to 1.8 V ramp in 1 us through 10 kohm, vref rises to about 1.7 V for one to two microseconds before settling to 2 % within 3 to 5 us. The regulator follows it, so the rail overshoots by 190 to 430 mV and, with no load, takes up to 25 us to fall back because only the bleed and the divider discharge it. A 0 to 3.3 V ramp in 1 us lifted the rail to 2.6 to 2.7 V at every corner.

While `kick` is high, `xn7` and `xn8` pull `pg` and `pc` to vss, so every mirror device sees the whole of vstore as gate drive and the mirror delivers microamps. The coupling current of the kick capacitor (about 90 nA on a 1.8 V/us ramp and 165 nA on 3.3 V/us) holds `kick` up until the unit sink on nbias outruns it, which needs a core current of four to six times I0. By then nbias, loaded by about 1 pF of unit-sink gates across the regulator, is 0.35 to 0.6 V above its final value. The core pulls it back with a time constant of about 2 us in the regulator, and the 4x vref branch, whose node is small, follows the excess current at once.

Two changes remove the overshoot of vref itself in a testbench of the reference with the regulator's nbias and vref loads. The vref cascodes get their own bias `pv` (a second weak diode and unit sink, about 25 nA more at tt), which is never pulled by the start-up, so the vref branch conducts only as far as nbias allows. The start-up pulls `pg` through a long device (w=0.42, l=20) plus four unit sinks on nbias switched by `kick`, and the kick release is w=4, l=1. The overshoot of vref is then 1 to 3 mV on the 1.8 V ramp and about 100 mV on the 3.3 V ramp, vref settles to 2 % within 13 to 15 us, the 1 ms ramp still starts the core before the ramp ends, vref and its drift over 0 to 70 C are unchanged, and the core stays at zero current without `xn7`. A smaller kick capacitor (w=3 or less) fails to start the core on the 1.8 V ramp. Weaker pull-downs alone, a vref capacitor of up to 2 pF, a start-up device from `pg` to nbias and a current-mode kick clamped by a diode were also tried and did not work.

These changes alone left the rail overshooting by 190 to 490 mV, because the amplifier overshot by itself. They went into the reference together with the amplifier's new start-up parts, described in the note on the amplifier's start-up overshoot, and the two together bring the overshoot down to 1 to 11 mV.
