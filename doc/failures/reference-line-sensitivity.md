# Reference current followed the storage voltage

The first reference had a plain pmos mirror (w=2, l=8) above the beta-multiplier core. Its vref rose by about 33 mV per volt of vstore at tt, and the core current by 11 % per volt, so a storage swing from 2.0 to 3.3 V would have moved the rail by about 40 mV against a line regulation limit of 25 mV.

The g5v0d10v5 pmos at l=8 changes its drain current by about 6 % per volt of drain voltage in weak inversion, against about 1 % per volt for the nmos. The mirror output feeding nbias and the four vref copies see a drain voltage that follows vstore, while the diode side does not, so the mirror ratio and the core current both follow the supply.

Every mirror device now has a pmos cascode. The cascode gate `pc` is a narrow, long diode (w=0.42, l=20) fed by one unit sink, which leaves about 0.15 V across each mirror device and still fits at 1.6 V at ss and 0 C. The line sensitivity of vref is now about 4 mV per volt at every corner.
