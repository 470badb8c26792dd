# Power-good trip points moved by the rail ramp

With a 50 nA tail and w=1, l=2 load units, the comparator tripped at 96% and 83% of the nominal rail on a ramp of 13 mV/us at the rail, against 92% and 87% intended. The core was 2.7 us late.

The cross-coupled loads are a latch whose loop gain in weak inversion is the product of the two mirror ratios whatever the current, so the losing diode is cut fully off and its node rises almost to `vstore`. At the trip only the input overdrive current, which grows with the ramp, discharges that node through about 0.8 V and some 40 fF. The delay therefore goes with the square root of the charge over the transconductance and the ramp rate.

The loads were shrunk to w=1, l=1, the tail raised to four unit sinks, and the ratios set again on a 0.2 mV/us ramp. The trip points now read 92.5% and 86.9% on a 1.3 mV/us rail ramp and about 94.8% and 85.0% at 13 mV/us. A step with 8% overdrive takes about 1.1 us. The remaining dependence on ramp rate is a property of this core.
