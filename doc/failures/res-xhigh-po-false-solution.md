# Rail domain at 60 V in a regulator transient

In the rail bench, one regulator-alone transient out of several at the same corner ended with the rail, power-good and every 01v8 well in the rail domain at 44 to 96 V, with storage at 2.8 V and vref correct. The neighbouring runs, 10 to 40 mV of storage away, settled at 1.20 V.

The kit's res_xhigh_po body resistance falls with the voltage across it and reaches zero at a few volts per micrometre of length, so a divider of such resistors has a second, false solution far above any supply. The short trim segments (about 10 um) allow it near 60 V. A Newton step during the ramp can land on it, and nothing in the circuit pulls it back.

The command benches now check every settled rail. A rail outside 0.2 to 3.5 V makes the run again once with a 0.1 us step and gear integration, which settled the failing case at 1.2026 V, and a second implausible rail fails the bench. The deck benches print no figure from such a run, because their conditions on vref and the rail fail.
