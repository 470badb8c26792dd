# Power-good high while the rail is far down

The first cut drove `pg` through two minimum 01v8 inverters of equal strength. On a rail ramp from 0 V with `vstore` already up, `pg` followed about half the rail between 0.2 and 0.45 V, and a threshold detector read a rising edge at 0.34 V (29% of the nominal rail).

The open drain held its node at 0 V, but below about 0.45 V neither inverter has a device in strong inversion, so each output settled where the leakage of its two devices balanced, near mid-rail.

The first inverter is now skewed high (wide short PMOS, narrow long NMOS) and the second skewed low. `pg` stays below 30 mV at every corner until the rail passes the rising trip.
