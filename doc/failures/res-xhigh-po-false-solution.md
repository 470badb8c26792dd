# Rail domain at 60 V in a regulator transient

In the rail bench, one regulator-alone transient out of several at the same corner ended with the rail, power-good and every 01v8 well in the rail domain at 44 to 96 V, with storage at 2.8 V and vref correct. The neighbouring runs, 10 to 40 mV of storage away, settled at 1.20 V.

The kit's res_xhigh_po body resistance falls with the voltage across it and reaches zero at a few volts per micrometre of length, so a divider of such resistors has a second, false solution far above any supply. The short trim segments (about 10 um) allow it near 60 V. A Newton step during the ramp can land on it, and nothing in the circuit pulls it back.

The command benches now check every settled rail. A rail outside 0.2 V to storage plus 0.2 V, or fb outside the storage range, makes the run again with a 0.1 us step and gear integration, which settled the first failing case at 1.2026 V. One mismatch sample stayed on the false solution with that too, and settled at 1.199 V with a 20 us supply ramp, so a third attempt uses that ramp. A third implausible rail fails the bench. The loop deck takes its operating point from a 200 us transient start-up (optran), because gmin and source stepping found the false solution there. The deck benches print no figure from such a run, because their conditions on vref and the rail fail.
