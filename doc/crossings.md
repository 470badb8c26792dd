# Range crossings

Written by `make crossings` (`carvest/sweeps.py`) from `signoff sim sweeps/crossings.toml` at commit 6e213d9, on the schematic except where a cell's layout key makes it
extracted. The corners are ss_hot (ss, resistors and capacitors high, 70 C, 1.6 V), ff_cold
(ff, low, 0 C, 3.3 V), ff_hot_low (ff, low, 70 C, 1.6 V), ff_rc_high (ff with resistors and
capacitors high, 70 C, 3.3 V) and ss_rc_low (ss with them low, 0 C, 1.6 V). Every row is
judged against its own limit at each of them.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Multiplier output at -10 dBm, 2 uA plus the regulator's draw, extracted | at least 1.6 | 2.1067 | V | ff_hot_low iload=2e-06 pin_dbm=-10 | 2.1067 | 3.1245 | met on the schematic |
| Rail at -10 dBm and 2 uA, regulator fed through the fitted source | at least 1.14 | 1.1608 | V | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.1608 | 1.2142 | met on the schematic |
| Whole chain on transistors at -10 dBm and 2 uA, typical corner | at least 1.116, at most 1.284 | 1.1607 | V | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.1607 | 1.2145 | met on the schematic |
| Whole chain on transistors at -10 dBm and 2 uA | at least 1.116, at most 1.284 | 1.1607 | V | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.1607 | 1.2145 | met on the schematic |
| Power-good level of the whole chain at -10 dBm and 2 uA | at least 1 | 1.1607 | V | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.1607 | 1.2145 | met on the schematic |
| Multiplier output at +3 dBm unloaded, extracted | at most 3.3 | 3.16 | V | ss_rc_low iload=0 pin_dbm=3 | 2.4307 | 3.16 | met on the schematic |
| Reference, amplifier, divider, bleed and comparator current | at most 2 |  | uA |  |  |  | not measured |
| Rail within 2% after vstore ramps 0 to 1.8 V in 1 us through 10 kohm | at most 50 |  | us |  |  |  | not measured |
| Power-good high after vstore ramps 0 to 1.8 V in 1 us through 10 kohm | at most 50 | 40.746 | us | ss_rc_low iload=2e-06 | 24.859 | 40.746 | met on the schematic |
| Reference within 2% of its final value after a 1 ms supply ramp ends | at most 50 | 0 | us | ss_hot | 0 | 0 | met on the schematic |
| Regulator loop phase margin | at least 45 |  | deg |  |  |  | not measured |
| Multiplier output at -14 dBm and 2 uA, typical | at least 1.6 | 0.80956 | V | ff_rc_high iload=2e-06 pin_dbm=-14 | 0.80956 | 1.5758 | missed on the schematic (stretch) |
| Rail at -14 dBm and 2 uA, typical | at least 1.14 | 0.13151 | V | ff_hot_low iload=2e-06 pin_dbm=-14 | 0.13151 | 1.212 | missed on the schematic (stretch) |
| Power-good high after the 0 to 1.8 V start-up ramp, fixed-seed mismatch samples | at most 50 | 45.343 | us | ss_rc_low iload=2e-06 sample 1 | 24.158 | 45.343 | met on the schematic |
| Rail peak after storage steps from a settled 1.6 V to 3.3 V with a 1 us edge through 10 kohm | at most 1.284 | 1.2579 | V | ss_rc_low iload=2e-06 | 1.1826 | 1.2579 | met on the schematic |
| Rail peak after storage steps from a settled 1.3 V, rail in dropout, to 3.3 V with a 1 us edge | at most 1.284 | 1.2569 | V | ff_hot_low iload=2e-06 | 1.1949 | 1.2569 | met on the schematic |
| Rail minimum while storage falls from a settled 3.3 V to 1.6 V at 0.15 V/us | at least 1.116 | 1.1463 | V | ff_rc_high iload=0 | 1.1463 | 1.2026 | met on the schematic |
| Rail peak after storage ramps 0 to 3.3 V in 1 us through 10 kohm | at most 1.284 | 1.2133 | V | ff_cold iload=2e-06 | 1.158 | 1.2133 | met on the schematic |

## Every value

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| sensitivity_vmult | ss_hot iload=2e-06 pin_dbm=-10 | 2.65638 | V | schematic |
| sensitivity_vmult | ff_cold iload=2e-06 pin_dbm=-10 | 2.83796 | V | schematic |
| sensitivity_vmult | ff_hot_low iload=2e-06 pin_dbm=-10 | 2.10666 | V | schematic |
| sensitivity_vmult | ff_rc_high iload=2e-06 pin_dbm=-10 | 2.11186 | V | schematic |
| sensitivity_vmult | ss_rc_low iload=2e-06 pin_dbm=-10 | 3.12451 | V | schematic |
| sensitivity_rail | ss_hot iload=2e-06 pin_dbm=-10 | 1.16742 | V | schematic |
| sensitivity_rail | ff_cold iload=2e-06 pin_dbm=-10 | 1.21418 | V | schematic |
| sensitivity_rail | ff_hot_low iload=2e-06 pin_dbm=-10 | 1.1667 | V | schematic |
| sensitivity_rail | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.16078 | V | schematic |
| sensitivity_rail | ss_rc_low iload=2e-06 pin_dbm=-10 | 1.21039 | V | schematic |
| function_typical | ss_hot iload=2e-06 pin_dbm=-10 | 1.16731 | V | schematic |
| function_typical | ff_cold iload=2e-06 pin_dbm=-10 | 1.2145 | V | schematic |
| function_typical | ff_hot_low iload=2e-06 pin_dbm=-10 | 1.16661 | V | schematic |
| function_typical | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.16068 | V | schematic |
| function_typical | ss_rc_low iload=2e-06 pin_dbm=-10 | 1.21066 | V | schematic |
| function | ss_hot iload=2e-06 pin_dbm=-10 | 1.16731 | V | schematic |
| function | ff_cold iload=2e-06 pin_dbm=-10 | 1.2145 | V | schematic |
| function | ff_hot_low iload=2e-06 pin_dbm=-10 | 1.16661 | V | schematic |
| function | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.16068 | V | schematic |
| function | ss_rc_low iload=2e-06 pin_dbm=-10 | 1.21066 | V | schematic |
| function_pg | ss_hot iload=2e-06 pin_dbm=-10 | 1.16731 | V | schematic |
| function_pg | ff_cold iload=2e-06 pin_dbm=-10 | 1.2145 | V | schematic |
| function_pg | ff_hot_low iload=2e-06 pin_dbm=-10 | 1.16661 | V | schematic |
| function_pg | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.16067 | V | schematic |
| function_pg | ss_rc_low iload=2e-06 pin_dbm=-10 | 1.21066 | V | schematic |
| limiter_vmult | ss_hot iload=0 pin_dbm=3 | 2.71405 | V | schematic |
| limiter_vmult | ff_cold iload=0 pin_dbm=3 | 2.87434 | V | schematic |
| limiter_vmult | ff_hot_low iload=0 pin_dbm=3 | 2.51013 | V | schematic |
| limiter_vmult | ff_rc_high iload=0 pin_dbm=3 | 2.43071 | V | schematic |
| limiter_vmult | ss_rc_low iload=0 pin_dbm=3 | 3.15996 | V | schematic |
| startup_pg | ss_hot iload=0 | 33.2799 | us | schematic |
| startup_pg | ss_hot iload=2e-06 | 34.1791 | us | schematic |
| startup_pg | ff_cold iload=0 | 32.4964 | us | schematic |
| startup_pg | ff_cold iload=2e-06 | 33.1942 | us | schematic |
| startup_pg | ff_hot_low iload=0 | 24.8587 | us | schematic |
| startup_pg | ff_hot_low iload=2e-06 | 25.3594 | us | schematic |
| startup_pg | ff_rc_high iload=0 | 30.8899 | us | schematic |
| startup_pg | ff_rc_high iload=2e-06 | 31.6627 | us | schematic |
| startup_pg | ss_rc_low iload=0 | 40.2451 | us | schematic |
| startup_pg | ss_rc_low iload=2e-06 | 40.7457 | us | schematic |
| reference_slow_start | ss_hot | 0.0 | us | schematic |
| reference_slow_start | ff_cold | 0.0 | us | schematic |
| reference_slow_start | ff_hot_low | 0.0 | us | schematic |
| reference_slow_start | ff_rc_high | 0.0 | us | schematic |
| reference_slow_start | ss_rc_low | 0.0 | us | schematic |
| sensitivity_stretch_vmult | ss_hot iload=2e-06 pin_dbm=-14 | 1.21898 | V | schematic |
| sensitivity_stretch_vmult | ff_cold iload=2e-06 pin_dbm=-14 | 1.41813 | V | schematic |
| sensitivity_stretch_vmult | ff_hot_low iload=2e-06 pin_dbm=-14 | 0.82921 | V | schematic |
| sensitivity_stretch_vmult | ff_rc_high iload=2e-06 pin_dbm=-14 | 0.80956 | V | schematic |
| sensitivity_stretch_vmult | ss_rc_low iload=2e-06 pin_dbm=-14 | 1.57583 | V | schematic |
| sensitivity_stretch_rail | ss_hot iload=2e-06 pin_dbm=-14 | 1.03594 | V | schematic |
| sensitivity_stretch_rail | ff_cold iload=2e-06 pin_dbm=-14 | 1.16615 | V | schematic |
| sensitivity_stretch_rail | ff_hot_low iload=2e-06 pin_dbm=-14 | 0.13151 | V | schematic |
| sensitivity_stretch_rail | ff_rc_high iload=2e-06 pin_dbm=-14 | 0.13189 | V | schematic |
| sensitivity_stretch_rail | ss_rc_low iload=2e-06 pin_dbm=-14 | 1.21203 | V | schematic |
| startup_pg_mismatch | ss_hot iload=2e-06 sample 1 | 37.5907 | us | schematic |
| startup_pg_mismatch | ss_hot iload=2e-06 sample 2 | 34.2185 | us | schematic |
| startup_pg_mismatch | ss_hot iload=2e-06 sample 3 | 34.1265 | us | schematic |
| startup_pg_mismatch | ss_hot iload=2e-06 sample 4 | 34.9294 | us | schematic |
| startup_pg_mismatch | ss_hot iload=2e-06 sample 5 | 32.3814 | us | schematic |
| startup_pg_mismatch | ff_cold iload=2e-06 sample 1 | 36.8977 | us | schematic |
| startup_pg_mismatch | ff_cold iload=2e-06 sample 2 | 33.4185 | us | schematic |
| startup_pg_mismatch | ff_cold iload=2e-06 sample 3 | 32.431 | us | schematic |
| startup_pg_mismatch | ff_cold iload=2e-06 sample 4 | 33.0348 | us | schematic |
| startup_pg_mismatch | ff_cold iload=2e-06 sample 5 | 31.1904 | us | schematic |
| startup_pg_mismatch | ff_hot_low iload=2e-06 sample 1 | 27.7604 | us | schematic |
| startup_pg_mismatch | ff_hot_low iload=2e-06 sample 2 | 25.2559 | us | schematic |
| startup_pg_mismatch | ff_hot_low iload=2e-06 sample 3 | 25.25 | us | schematic |
| startup_pg_mismatch | ff_hot_low iload=2e-06 sample 4 | 25.4504 | us | schematic |
| startup_pg_mismatch | ff_hot_low iload=2e-06 sample 5 | 24.1583 | us | schematic |
| startup_pg_mismatch | ff_rc_high iload=2e-06 sample 1 | 35.059 | us | schematic |
| startup_pg_mismatch | ff_rc_high iload=2e-06 sample 2 | 31.6573 | us | schematic |
| startup_pg_mismatch | ff_rc_high iload=2e-06 sample 3 | 31.9818 | us | schematic |
| startup_pg_mismatch | ff_rc_high iload=2e-06 sample 4 | 32.9515 | us | schematic |
| startup_pg_mismatch | ff_rc_high iload=2e-06 sample 5 | 29.7605 | us | schematic |
| startup_pg_mismatch | ss_rc_low iload=2e-06 sample 1 | 45.3434 | us | schematic |
| startup_pg_mismatch | ss_rc_low iload=2e-06 sample 2 | 40.9217 | us | schematic |
| startup_pg_mismatch | ss_rc_low iload=2e-06 sample 3 | 39.5949 | us | schematic |
| startup_pg_mismatch | ss_rc_low iload=2e-06 sample 4 | 39.8866 | us | schematic |
| startup_pg_mismatch | ss_rc_low iload=2e-06 sample 5 | 38.4458 | us | schematic |
| storage_rise | ss_hot iload=0 | 1.19048 | V | schematic |
| storage_rise | ss_hot iload=2e-06 | 1.20383 | V | schematic |
| storage_rise | ff_cold iload=0 | 1.24358 | V | schematic |
| storage_rise | ff_cold iload=2e-06 | 1.25385 | V | schematic |
| storage_rise | ff_hot_low iload=0 | 1.19811 | V | schematic |
| storage_rise | ff_hot_low iload=2e-06 | 1.2077 | V | schematic |
| storage_rise | ff_rc_high iload=0 | 1.18263 | V | schematic |
| storage_rise | ff_rc_high iload=2e-06 | 1.19643 | V | schematic |
| storage_rise | ss_rc_low iload=0 | 1.24164 | V | schematic |
| storage_rise | ss_rc_low iload=2e-06 | 1.25794 | V | schematic |
| storage_rise_dropout | ss_hot iload=0 | 1.22558 | V | schematic |
| storage_rise_dropout | ss_hot iload=2e-06 | 1.22704 | V | schematic |
| storage_rise_dropout | ff_cold iload=0 | 1.21328 | V | schematic |
| storage_rise_dropout | ff_cold iload=2e-06 | 1.21329 | V | schematic |
| storage_rise_dropout | ff_hot_low iload=0 | 1.22562 | V | schematic |
| storage_rise_dropout | ff_hot_low iload=2e-06 | 1.25691 | V | schematic |
| storage_rise_dropout | ff_rc_high iload=0 | 1.19495 | V | schematic |
| storage_rise_dropout | ff_rc_high iload=2e-06 | 1.23647 | V | schematic |
| storage_rise_dropout | ss_rc_low iload=0 | 1.21013 | V | schematic |
| storage_rise_dropout | ss_rc_low iload=2e-06 | 1.21014 | V | schematic |
| storage_fall | ss_hot iload=0 | 1.1539 | V | schematic |
| storage_fall | ss_hot iload=2e-06 | 1.15614 | V | schematic |
| storage_fall | ff_cold iload=0 | 1.20163 | V | schematic |
| storage_fall | ff_cold iload=2e-06 | 1.20256 | V | schematic |
| storage_fall | ff_hot_low iload=0 | 1.15188 | V | schematic |
| storage_fall | ff_hot_low iload=2e-06 | 1.15282 | V | schematic |
| storage_fall | ff_rc_high iload=0 | 1.14633 | V | schematic |
| storage_fall | ff_rc_high iload=2e-06 | 1.14862 | V | schematic |
| storage_fall | ss_rc_low iload=0 | 1.19838 | V | schematic |
| storage_fall | ss_rc_low iload=2e-06 | 1.19739 | V | schematic |
| startup_peak | ss_hot iload=0 | 1.16615 | V | schematic |
| startup_peak | ss_hot iload=2e-06 | 1.16614 | V | schematic |
| startup_peak | ff_cold iload=0 | 1.21328 | V | schematic |
| startup_peak | ff_cold iload=2e-06 | 1.21329 | V | schematic |
| startup_peak | ff_hot_low iload=0 | 1.16448 | V | schematic |
| startup_peak | ff_hot_low iload=2e-06 | 1.16448 | V | schematic |
| startup_peak | ff_rc_high iload=0 | 1.15799 | V | schematic |
| startup_peak | ff_rc_high iload=2e-06 | 1.15798 | V | schematic |
| startup_peak | ss_rc_low iload=0 | 1.21013 | V | schematic |
| startup_peak | ss_rc_low iload=2e-06 | 1.21014 | V | schematic |

## Printed figures

```
sense ss_hot iload=2e-06 pin_dbm=-10: code=-2, vmult=2.6564, rf_runs=11, rout_kohm=0.9055, source_voc=2.6589, source_kohm=0.9055, rail=1.1674, chain_vstore=2.6547, chain_rail=1.1673, chain_pg=1.1673, lv_gate_max=1.1674, nplus_min=-0.1609
sense ff_cold iload=2e-06 pin_dbm=-10: code=2, vmult=2.838, rf_runs=11, rout_kohm=4.443, source_voc=2.8399, source_kohm=0.6405, rail=1.2142, chain_vstore=2.8402, chain_rail=1.2145, chain_pg=1.2145, lv_gate_max=1.2145, nplus_min=-0.1437
sense ff_hot_low iload=2e-06 pin_dbm=-10: code=2, vmult=2.1067, rf_runs=6, rout_kohm=167.6, source_voc=2.6146, source_kohm=168.2, rail=1.1667, chain_vstore=2.1053, chain_rail=1.1666, chain_pg=1.1666, lv_gate_max=1.1667, nplus_min=-0.1569
sense ff_rc_high iload=2e-06 pin_dbm=-10: code=5, vmult=2.1119, rf_runs=7, rout_kohm=172, source_voc=2.5826, source_kohm=172.4, rail=1.1608, chain_vstore=2.1105, chain_rail=1.1607, chain_pg=1.1607, lv_gate_max=1.1608, nplus_min=-0.1578
sense ss_rc_low iload=2e-06 pin_dbm=-10: code=-5, vmult=3.1245, rf_runs=7, rout_kohm=1.083, source_voc=3.1337, source_kohm=3.063, rail=1.2104, chain_vstore=3.1258, chain_rail=1.2107, chain_pg=1.2107, lv_gate_max=1.2107, nplus_min=-0.1618
sense ss_hot iload=0 pin_dbm=3: code=-2, vmult=2.714, rf_runs=9, rout_kohm=0.3148, source_voc=2.7143, source_kohm=0.2854, rail=1.1673, chain_vstore=2.7149, chain_rail=1.1673, chain_pg=1.1673, lv_gate_max=1.1674, nplus_min=-0.4079
sense ff_cold iload=0 pin_dbm=3: code=2, vmult=2.8743, rf_runs=10, rout_kohm=0.3253, source_voc=2.8747, source_kohm=0.4148, rail=1.2141, chain_vstore=2.8737, chain_rail=1.2141, chain_pg=1.2141, lv_gate_max=1.2142, nplus_min=-0.3548
sense ff_hot_low iload=0 pin_dbm=3: code=2, vmult=2.5101, rf_runs=7, rout_kohm=0.3409, source_voc=2.5105, source_kohm=0.3409, rail=1.166, chain_vstore=2.5099, chain_rail=1.166, chain_pg=1.166, lv_gate_max=1.166, nplus_min=-0.3725
sense ff_rc_high iload=0 pin_dbm=3: code=5, vmult=2.4307, rf_runs=7, rout_kohm=0.2807, source_voc=2.431, source_kohm=0.3093, rail=1.1601, chain_vstore=2.4309, chain_rail=1.16, chain_pg=1.16, lv_gate_max=1.1601, nplus_min=-0.3743
sense ss_rc_low iload=0 pin_dbm=3: code=-5, vmult=3.16, rf_runs=7, rout_kohm=0.2982, source_voc=3.1605, source_kohm=0.5042, rail=1.2104, chain_vstore=3.1593, chain_rail=1.2103, chain_pg=1.2103, lv_gate_max=1.2104, nplus_min=-0.3996
quiescent ss_hot vdd=1.6: rail_v=1.1933, vref_v=0.9855, iq_ua=0.81715
quiescent ss_hot vdd=2.0: rail_v=1.1924, vref_v=0.98675, iq_ua=0.82732
quiescent ss_hot vdd=3.3: rail_v=1.1897, vref_v=0.98926, iq_ua=0.85066
quiescent ff_cold vdd=1.6: rail_v=1.1931, vref_v=0.98467, iq_ua=0.88929
quiescent ff_cold vdd=2.0: rail_v=1.1924, vref_v=0.98581, iq_ua=0.90174
quiescent ff_cold vdd=3.3: rail_v=1.1897, vref_v=0.9881, iq_ua=0.9303
quiescent ff_hot_low vdd=1.6: rail_v=1.1451, vref_v=0.94624, iq_ua=1.0603
quiescent ff_hot_low vdd=2.0: rail_v=1.1443, vref_v=0.94743, iq_ua=1.0724
quiescent ff_hot_low vdd=3.3: rail_v=1.1419, vref_v=0.9499, iq_ua=1.1013
quiescent ff_rc_high vdd=1.6: rail_v=1.1072, vref_v=0.91598
quiescent ff_rc_high vdd=2.0: rail_v=1.1063, vref_v=0.91709
quiescent ff_rc_high vdd=3.3: rail_v=1.1033, vref_v=0.91949
quiescent ss_rc_low vdd=1.6: rail_v=1.275, vref_v=1.0519, iq_ua=0.93789
quiescent ss_rc_low vdd=2.0: rail_v=1.2753, vref_v=1.0532, iq_ua=0.96431
quiescent ss_rc_low vdd=3.3: rail_v=1.273, vref_v=1.0556, iq_ua=0.99462
startup ss_hot iload=0: rail_final_v=1.1928, t_rail_us=39.404, peak_mv=0.016905, pg_rise_pct=94.534, pg_fall_pct=86.655, t_pg_us=33.28
startup ss_hot iload=2e-06: rail_final_v=1.1928, t_rail_us=39.675, peak_mv=0.017559, pg_rise_pct=94.615, pg_fall_pct=86.905, t_pg_us=34.179
startup ff_cold iload=0: rail_final_v=1.1927, t_rail_us=32.366, peak_mv=5.5836, pg_rise_pct=98.345, pg_fall_pct=87.399, t_pg_us=32.496
startup ff_cold iload=2e-06: rail_final_v=1.1927, t_rail_us=32.969, peak_mv=0.0012852, pg_rise_pct=98.596, pg_fall_pct=87.484, t_pg_us=33.194
startup ff_hot_low iload=0: rail_final_v=1.1446, t_rail_us=28.754, peak_mv=2.3782e-05, pg_rise_pct=94.281, pg_fall_pct=86.27, t_pg_us=24.859
startup ff_hot_low iload=2e-06: rail_final_v=1.1446, t_rail_us=28.914, peak_mv=2.3384e-05, pg_rise_pct=94.616, pg_fall_pct=86.858, t_pg_us=25.359
startup ff_rc_high iload=0: rail_final_v=1.1067, peak_mv=0.015354, pg_rise_pct=94.001, pg_fall_pct=85.854, t_pg_us=30.89
startup ff_rc_high iload=2e-06: rail_final_v=1.1067, peak_mv=0.015982, pg_rise_pct=94.112, pg_fall_pct=86.556, t_pg_us=31.663
startup ss_rc_low iload=0: rail_final_v=1.2756, t_rail_us=40.04, peak_mv=18.316, pg_rise_pct=98.893, pg_fall_pct=87.594, t_pg_us=40.245
startup ss_rc_low iload=2e-06: rail_final_v=1.2756, t_rail_us=40.535, peak_mv=8.7592, pg_rise_pct=98.921, pg_fall_pct=87.731, t_pg_us=40.746
reframp ss_hot: vref_fast_v=0.9855, iref_na=197.67, settle_us=0
reframp ff_cold: vref_fast_v=0.9881, iref_na=208.97, settle_us=0
reframp ff_hot_low: vref_fast_v=0.94624, iref_na=253.7, settle_us=0
reframp ff_rc_high: vref_fast_v=0.91949, iref_na=194.06, settle_us=0
reframp ss_rc_low: vref_fast_v=1.0519, iref_na=219.08, settle_us=0
loop ss_hot iload=0: ugf_khz=63.392, dc_gain_db=55.124, top_gain_db=-125.7, pm_deg=56.364, gm_db=12.509
loop ss_hot iload=2e-06: ugf_khz=64.618, dc_gain_db=52.972, top_gain_db=-125.71, pm_deg=70.241, gm_db=17.923
loop ff_cold iload=0: ugf_khz=111.13, dc_gain_db=60.013, top_gain_db=-112.24, pm_deg=55.534, gm_db=11.893
loop ff_cold iload=2e-06: ugf_khz=114.01, dc_gain_db=59.928, top_gain_db=-112.24, pm_deg=68.185, gm_db=16.686
loop ff_hot_low iload=0: ugf_khz=102.07, dc_gain_db=58.61, top_gain_db=-119, pm_deg=53.329, gm_db=11.188
loop ff_hot_low iload=2e-06: ugf_khz=104.45, dc_gain_db=57.981, top_gain_db=-119, pm_deg=66.275, gm_db=15.761
loop ff_rc_high iload=0: ugf_khz=61.552, dc_gain_db=55.57, top_gain_db=-124.73, pm_deg=59.519, gm_db=14.013
loop ff_rc_high iload=2e-06: ugf_khz=63.301, dc_gain_db=55.482, top_gain_db=-124.74, pm_deg=73.406, gm_db=19.529
loop ss_rc_low iload=0: ugf_khz=89.158, dc_gain_db=28.63, top_gain_db=-112.67, pm_deg=61.768, gm_db=13.001
loop ss_rc_low iload=2e-06: the post of bench loop exited with 1: carvest.measure.MeasureError: loop gain is below unity at the lowest frequency; see build/crossings/spec/loop/ss_rc_low_iload_2e-06/post.log
sense ss_hot iload=2e-06 pin_dbm=-14: code=-2, vmult=1.219, rf_runs=10, rout_kohm=141.3, source_voc=1.6553, source_kohm=180.4, rail=1.0359, chain_vstore=1.2173, chain_rail=1.035, chain_pg=-0, lv_gate_max=1.0359, nplus_min=-0.1238
sense ff_cold iload=2e-06 pin_dbm=-14: code=2, vmult=1.4181, rf_runs=9, rout_kohm=135.3, source_voc=1.9051, source_kohm=177.6, rail=1.1662, chain_vstore=1.4163, chain_rail=1.165, chain_pg=1.165, lv_gate_max=1.1662, nplus_min=-0.1139
sense ff_hot_low iload=2e-06 pin_dbm=-14: code=2, vmult=0.82921, rf_runs=10, rout_kohm=100.3, source_voc=0.85332, source_kohm=99.21, rail=0.13151, chain_vstore=0.829, chain_rail=0.75953, chain_pg=0, lv_gate_max=0.75963, nplus_min=-0.1131
sense ff_rc_high iload=2e-06 pin_dbm=-14: code=5, vmult=0.80956, rf_runs=10, rout_kohm=105.5, source_voc=0.83491, source_kohm=106, rail=0.13189, chain_vstore=0.80931, chain_rail=0.744, chain_pg=0, lv_gate_max=0.74409, nplus_min=-0.1133
sense ss_rc_low iload=2e-06 pin_dbm=-14: code=-5, vmult=1.5758, rf_runs=7, rout_kohm=187.2, source_voc=2.1915, source_kohm=208.3, rail=1.212, chain_vstore=1.5725, chain_rail=1.211, chain_pg=1.211, lv_gate_max=1.212, nplus_min=-0.133
storage ss_hot iload=0: code=-2, rise_peak_v=1.1905, rise_min_v=1.1376, rise_final_v=1.1662, rise_settle_us=4.0447, rise_pg_min_v=1.1376, dropout_peak_v=1.2256, dropout_min_v=1.1401, dropout_final_v=1.1662, dropout_settle_us=9.7795, dropout_pg_min_v=1.1401, fall_peak_v=1.1703, fall_min_v=1.1539, fall_final_v=1.1698, fall_settle_us=0, fall_pg_min_v=1.1539, startup_peak_v=1.1662, startup_min_v=-3.5865e-10, startup_final_v=1.1662, startup_settle_us=29.232, startup_pg_min_v=1.0624
storage ss_hot iload=2e-06: code=-2, rise_peak_v=1.2038, rise_min_v=1.136, rise_final_v=1.1661, rise_settle_us=2.8551, rise_pg_min_v=1.136, dropout_peak_v=1.227, dropout_min_v=1.081, dropout_final_v=1.1661, dropout_settle_us=1.2407, dropout_pg_min_v=1.081, fall_peak_v=1.1702, fall_min_v=1.1561, fall_final_v=1.1697, fall_settle_us=0, fall_pg_min_v=1.1561, startup_peak_v=1.1661, startup_min_v=-3.5863e-10, startup_final_v=1.1661, startup_settle_us=29.474, startup_pg_min_v=1.0599
storage ff_cold iload=0: code=2, rise_peak_v=1.2436, rise_min_v=1.1864, rise_final_v=1.2133, rise_settle_us=6.4772, rise_pg_min_v=1.1864, dropout_peak_v=1.2133, dropout_min_v=0.10337, dropout_final_v=1.2133, dropout_settle_us=27.506, dropout_pg_min_v=1.1743, fall_peak_v=1.2167, fall_min_v=1.2016, fall_final_v=1.2167, fall_settle_us=0, fall_pg_min_v=1.2016, startup_peak_v=1.2133, startup_min_v=-8.8917e-11, startup_final_v=1.2133, startup_settle_us=18.962, startup_pg_min_v=1.1393
storage ff_cold iload=2e-06: code=2, rise_peak_v=1.2538, rise_min_v=1.1862, rise_final_v=1.2133, rise_settle_us=5.0562, rise_pg_min_v=1.1862, dropout_peak_v=1.2133, dropout_min_v=0.059895, dropout_final_v=1.2133, dropout_settle_us=28.059, dropout_pg_min_v=1.1358, fall_peak_v=1.2166, fall_min_v=1.2026, fall_final_v=1.2166, fall_settle_us=0, fall_pg_min_v=1.2026, startup_peak_v=1.2133, startup_min_v=-8.8911e-11, startup_final_v=1.2133, startup_settle_us=19.58, startup_pg_min_v=1.1374
storage ff_hot_low iload=0: code=2, rise_peak_v=1.1981, rise_min_v=1.137, rise_final_v=1.1645, rise_settle_us=7.1627, rise_pg_min_v=1.137, dropout_peak_v=1.2256, dropout_min_v=1.1346, dropout_final_v=1.1645, dropout_settle_us=7.7442, dropout_pg_min_v=1.1346, fall_peak_v=1.1677, fall_min_v=1.1519, fall_final_v=1.1677, fall_settle_us=0, fall_pg_min_v=1.1519, startup_peak_v=1.1645, startup_min_v=5.2245e-09, startup_final_v=1.1645, startup_settle_us=18.283, startup_pg_min_v=1.0702
storage ff_hot_low iload=2e-06: code=2, rise_peak_v=1.2077, rise_min_v=1.1344, rise_final_v=1.1645, rise_settle_us=6.1444, rise_pg_min_v=1.1344, dropout_peak_v=1.2569, dropout_min_v=1.1179, dropout_final_v=1.1645, dropout_settle_us=7.4608, dropout_pg_min_v=1.1179, fall_peak_v=1.1677, fall_min_v=1.1528, fall_final_v=1.1677, fall_settle_us=0, fall_pg_min_v=1.1528, startup_peak_v=1.1645, startup_min_v=5.2241e-09, startup_final_v=1.1645, startup_settle_us=18.635, startup_pg_min_v=1.0503
storage ff_rc_high iload=0: code=5, rise_peak_v=1.1826, rise_min_v=1.1294, rise_final_v=1.158, rise_settle_us=4.2241, rise_pg_min_v=1.1293, dropout_peak_v=1.1949, dropout_min_v=1.128, dropout_final_v=1.158, dropout_settle_us=10.428, dropout_pg_min_v=1.128, fall_peak_v=1.1626, fall_min_v=1.1463, fall_final_v=1.1621, fall_settle_us=0, fall_pg_min_v=1.1463, startup_peak_v=1.158, startup_min_v=2.82e-09, startup_final_v=1.158, startup_settle_us=29.644, startup_pg_min_v=1.0611
storage ff_rc_high iload=2e-06: code=5, rise_peak_v=1.1964, rise_min_v=1.1283, rise_final_v=1.158, rise_settle_us=2.9556, rise_pg_min_v=1.1283, dropout_peak_v=1.2365, dropout_min_v=1.1207, dropout_final_v=1.158, dropout_settle_us=1.265, dropout_pg_min_v=1.1207, fall_peak_v=1.1646, fall_min_v=1.1486, fall_final_v=1.1621, fall_settle_us=0, fall_pg_min_v=1.1486, startup_peak_v=1.158, startup_min_v=2.8198e-09, startup_final_v=1.158, startup_settle_us=30.557, startup_pg_min_v=1.0697
storage ss_rc_low iload=0: code=-5, rise_peak_v=1.2416, rise_min_v=1.184, rise_final_v=1.2101, rise_settle_us=5.9528, rise_pg_min_v=1.184, dropout_peak_v=1.2101, dropout_min_v=0.04786, dropout_final_v=1.2101, dropout_settle_us=18.331, dropout_pg_min_v=1.1247, fall_peak_v=1.213, fall_min_v=1.1984, fall_final_v=1.213, fall_settle_us=0, fall_pg_min_v=1.1984, startup_peak_v=1.2101, startup_min_v=-3.6353e-09, startup_final_v=1.2101, startup_settle_us=18.361, startup_pg_min_v=1.127
storage ss_rc_low iload=2e-06: code=-5, rise_peak_v=1.2579, rise_min_v=1.1865, rise_final_v=1.2101, rise_settle_us=4.828, rise_pg_min_v=1.1865, dropout_peak_v=1.2101, dropout_min_v=0.029173, dropout_final_v=1.2101, dropout_settle_us=18.809, dropout_pg_min_v=1.175, fall_peak_v=1.2117, fall_min_v=1.1974, fall_final_v=1.2117, fall_settle_us=0, fall_pg_min_v=1.1974, startup_peak_v=1.2101, startup_min_v=-3.6339e-09, startup_final_v=1.2101, startup_settle_us=18.857, startup_pg_min_v=1.1204
```
