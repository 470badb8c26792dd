# Untrimmed rail outside the band at the resistor crossings

`make crossings` (commit 6e213d9, multiplier and limiter extracted, regulator schematic) ran the regulator's benches at five crossings of the ranges. At ff_rc_high (ff transistors with resistors and capacitors high, 70 C) `vref` is 0.919 V and the rail at trim code 0 is 1.107 V, 7.8% low. At ss_rc_low (ss with them low, 0 C) `vref` is 1.052 V and the rail at code 0 is 1.275 V, 6.3% high. The quiescent and startup benches run at code 0, as the trim pins are while the rail is down, and print a current or a settling time only when the rail is within 7% of 1.20 V, so at ff_rc_high they give none. At ss_rc_low with 1.6 V of storage and 2 uA the regulator is in dropout at code 0 and the loop bench finds no gain at its lowest frequency.

The spread comes from the reference. Its core current is set by res_high_po and sets the gate voltage of the NMOS in the `vref` branch, so a high resistor corner lowers `vref` on top of the ff transistors' lower threshold: at ff and 70 C with 3.3 V of storage `vref` is 0.950 V with the resistors low and 0.919 V with them high (quiescent bench of the same run). The trim covers both (codes +5 and -5), and with it `sense` regulates at 1.161 V and 1.211 V there and every storage row is met.

No change was made in this cut. The item stands in `signoff/pending` as `crossing-untrimmed`. A fix would be a reference whose PTAT and gate-voltage terms move against each other over the resistor corners, or a start-up that does not depend on the untrimmed rail being in band.
