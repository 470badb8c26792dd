# Range crossings

Written by `make crossings` (`carvest/sweeps.py`) from `signoff sim sweeps/crossings.toml` at commit 9b1e1d8, on the schematic except where a cell's layout key makes it
extracted. The corners are ss_hot (ss, resistors and capacitors high, 70 C, 1.6 V), ff_cold
(ff, low, 0 C, 3.3 V), ff_hot_low (ff, low, 70 C, 1.6 V), ff_rc_high (ff with resistors and
capacitors high, 70 C, 3.3 V) and ss_rc_low (ss with them low, 0 C, 1.6 V). Every row is
judged against its own limit at each of them.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Multiplier output at -10 dBm, 2 uA plus the regulator's draw, extracted | at least 1.6 | 2.3813 | V | ff_rc_high iload=2e-06 pin_dbm=-10 | 2.3813 | 3.1087 | met on the schematic |
| Rail at -10 dBm and 2 uA, regulator fed through the fitted source | at least 1.14 | 1.1602 | V | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.1602 | 1.2142 | met on the schematic |
| Whole chain on transistors at -10 dBm and 2 uA, typical corner | at least 1.116, at most 1.284 | 1.1603 | V | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.1603 | 1.2149 | met on the schematic |
| Whole chain on transistors at -10 dBm and 2 uA | at least 1.116, at most 1.284 | 1.1603 | V | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.1603 | 1.2149 | met on the schematic |
| Power-good level of the whole chain at -10 dBm and 2 uA | at least 1 | 1.1603 | V | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.1603 | 1.2149 | met on the schematic |
| Multiplier output at +3 dBm unloaded, extracted | at most 3.3 | 3.1399 | V | ss_rc_low iload=0 pin_dbm=3 | 2.4031 | 3.1399 | met on the schematic |
| Reference, amplifier, divider, bleed and comparator current | at most 2 |  | uA |  |  |  | not measured |
| Rail within 2% after vstore ramps 0 to 1.8 V in 1 us through 10 kohm | at most 50 |  | us |  |  |  | not measured |
| Power-good high after vstore ramps 0 to 1.8 V in 1 us through 10 kohm | at most 50 | 24.34 | us | ss_rc_low iload=2e-06 | 15.563 | 24.34 | met on the schematic |
| Reference within 2% of its final value after a 1 ms supply ramp ends | at most 50 | 0 | us | ss_hot | 0 | 0 | met on the schematic |
| Regulator loop phase margin | at least 45 |  | deg |  |  |  | not measured |
| Multiplier output at -14 dBm and 2 uA, typical | at least 1.6 |  | V |  |  |  | not measured (stretch) |
| Rail at -14 dBm and 2 uA, typical | at least 1.14 |  | V |  |  |  | not measured (stretch) |
| Power-good high after the 0 to 1.8 V start-up ramp, fixed-seed mismatch samples | at most 50 | 26.736 | us | ss_rc_low iload=2e-06 sample 1 | 14.763 | 26.736 | met on the schematic |
| Rail within 2% after the 0 to 1.8 V start-up ramp, fixed-seed mismatch samples | at most 50 |  | us |  |  |  | not measured |
| Power-good rising trip on a 5 mV/us storage ramp, in percent of the settled rail | at most 95 | 90.978 | % | ss_hot iload=2e-06 | 90.097 | 90.978 | met on the schematic |
| Power-good rising trip on a 5 mV/us storage ramp, fixed-seed mismatch samples | at most 95 | 92.618 | % | ff_rc_high iload=2e-06 sample 1 | 89.22 | 92.618 | met on the schematic |
| Rail at which power-good rises on the 0 to 1.8 V start-up ramp, in percent of the settled rail | at most 96 | 93.798 | % | ss_rc_low iload=2e-06 | 91.483 | 93.798 | met on the schematic |
| Rail at which power-good rises on the start-up ramp, fixed-seed mismatch samples | at most 96 | 95.641 | % | ss_rc_low iload=2e-06 sample 1 | 90.161 | 95.641 | met on the schematic |
| Rail with storage held at 1.6 V, regulator alone at the corner's trim code | at least 1.14 | 1.162 | V | ff_rc_high iload=2e-06 | 1.162 | 1.2167 | met on the schematic |
| Rail peak after storage steps from a settled 1.6 V to 3.3 V with a 1 us edge through 10 kohm | at most 1.284 | 1.2629 | V | ss_rc_low iload=2e-06 | 1.1856 | 1.2629 | met on the schematic |
| Rail peak after storage steps from a settled 1.3 V, rail in dropout, to 3.3 V with a 1 us edge | at most 1.284 | 1.2611 | V | ff_hot_low iload=2e-06 | 1.2013 | 1.2611 | met on the schematic |
| Rail minimum while storage falls from a settled 3.3 V to 1.6 V at 0.15 V/us | at least 1.116 | 1.1459 | V | ff_rc_high iload=0 | 1.1459 | 1.2023 | met on the schematic |
| Rail peak after storage ramps 0 to 3.3 V in 1 us through 10 kohm | at most 1.284 | 1.2135 | V | ff_cold iload=2e-06 | 1.158 | 1.2135 | met on the schematic |

## Every value

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| sensitivity_vmult | ss_hot iload=2e-06 pin_dbm=-10 | 2.66154 | V | schematic |
| sensitivity_vmult | ff_cold iload=2e-06 pin_dbm=-10 | 2.83977 | V | schematic |
| sensitivity_vmult | ff_hot_low iload=2e-06 pin_dbm=-10 | 2.45891 | V | schematic |
| sensitivity_vmult | ff_rc_high iload=2e-06 pin_dbm=-10 | 2.38126 | V | schematic |
| sensitivity_vmult | ss_rc_low iload=2e-06 pin_dbm=-10 | 3.10871 | V | schematic |
| sensitivity_rail | ss_hot iload=2e-06 pin_dbm=-10 | 1.16741 | V | schematic |
| sensitivity_rail | ff_cold iload=2e-06 pin_dbm=-10 | 1.21418 | V | schematic |
| sensitivity_rail | ff_hot_low iload=2e-06 pin_dbm=-10 | 1.16605 | V | schematic |
| sensitivity_rail | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.16015 | V | schematic |
| sensitivity_rail | ss_rc_low iload=2e-06 pin_dbm=-10 | 1.21042 | V | schematic |
| function_typical | ss_hot iload=2e-06 pin_dbm=-10 | 1.16718 | V | schematic |
| function_typical | ff_cold iload=2e-06 pin_dbm=-10 | 1.2149 | V | schematic |
| function_typical | ff_hot_low iload=2e-06 pin_dbm=-10 | 1.1665 | V | schematic |
| function_typical | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.16034 | V | schematic |
| function_typical | ss_rc_low iload=2e-06 pin_dbm=-10 | 1.20979 | V | schematic |
| function | ss_hot iload=2e-06 pin_dbm=-10 | 1.16718 | V | schematic |
| function | ff_cold iload=2e-06 pin_dbm=-10 | 1.2149 | V | schematic |
| function | ff_hot_low iload=2e-06 pin_dbm=-10 | 1.1665 | V | schematic |
| function | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.16034 | V | schematic |
| function | ss_rc_low iload=2e-06 pin_dbm=-10 | 1.20979 | V | schematic |
| function_pg | ss_hot iload=2e-06 pin_dbm=-10 | 1.16718 | V | schematic |
| function_pg | ff_cold iload=2e-06 pin_dbm=-10 | 1.2149 | V | schematic |
| function_pg | ff_hot_low iload=2e-06 pin_dbm=-10 | 1.1665 | V | schematic |
| function_pg | ff_rc_high iload=2e-06 pin_dbm=-10 | 1.16033 | V | schematic |
| function_pg | ss_rc_low iload=2e-06 pin_dbm=-10 | 1.20978 | V | schematic |
| limiter_vmult | ss_hot iload=0 pin_dbm=3 | 2.68379 | V | schematic |
| limiter_vmult | ff_cold iload=0 pin_dbm=3 | 2.85571 | V | schematic |
| limiter_vmult | ff_hot_low iload=0 pin_dbm=3 | 2.48168 | V | schematic |
| limiter_vmult | ff_rc_high iload=0 pin_dbm=3 | 2.40308 | V | schematic |
| limiter_vmult | ss_rc_low iload=0 pin_dbm=3 | 3.13986 | V | schematic |
| startup_pg | ss_hot iload=0 | 23.4479 | us | schematic |
| startup_pg | ss_hot iload=2e-06 | 23.7489 | us | schematic |
| startup_pg | ff_cold iload=0 | 19.8563 | us | schematic |
| startup_pg | ff_cold iload=2e-06 | 20.1575 | us | schematic |
| startup_pg | ff_hot_low iload=0 | 15.5634 | us | schematic |
| startup_pg | ff_hot_low iload=2e-06 | 15.6648 | us | schematic |
| startup_pg | ff_rc_high iload=0 | 22.4661 | us | schematic |
| startup_pg | ff_rc_high iload=2e-06 | 22.6623 | us | schematic |
| startup_pg | ss_rc_low iload=0 | 24.0411 | us | schematic |
| startup_pg | ss_rc_low iload=2e-06 | 24.3398 | us | schematic |
| reference_slow_start | ss_hot | 0.0 | us | schematic |
| reference_slow_start | ff_cold | 0.0 | us | schematic |
| reference_slow_start | ff_hot_low | 0.0 | us | schematic |
| reference_slow_start | ff_rc_high | 0.0 | us | schematic |
| reference_slow_start | ss_rc_low | 0.0 | us | schematic |
| startup_pg_mismatch | ss_hot iload=2e-06 sample 1 | 26.1684 | us | schematic |
| startup_pg_mismatch | ss_hot iload=2e-06 sample 2 | 24.0563 | us | schematic |
| startup_pg_mismatch | ss_hot iload=2e-06 sample 3 | 23.1321 | us | schematic |
| startup_pg_mismatch | ss_hot iload=2e-06 sample 4 | 24.2719 | us | schematic |
| startup_pg_mismatch | ss_hot iload=2e-06 sample 5 | 22.2569 | us | schematic |
| startup_pg_mismatch | ff_cold iload=2e-06 sample 1 | 22.2871 | us | schematic |
| startup_pg_mismatch | ff_cold iload=2e-06 sample 2 | 20.8777 | us | schematic |
| startup_pg_mismatch | ff_cold iload=2e-06 sample 3 | 19.6378 | us | schematic |
| startup_pg_mismatch | ff_cold iload=2e-06 sample 4 | 20.6905 | us | schematic |
| startup_pg_mismatch | ff_cold iload=2e-06 sample 5 | 18.5751 | us | schematic |
| startup_pg_mismatch | ff_hot_low iload=2e-06 sample 1 | 17.0594 | us | schematic |
| startup_pg_mismatch | ff_hot_low iload=2e-06 sample 2 | 15.6646 | us | schematic |
| startup_pg_mismatch | ff_hot_low iload=2e-06 sample 3 | 15.2696 | us | schematic |
| startup_pg_mismatch | ff_hot_low iload=2e-06 sample 4 | 15.9593 | us | schematic |
| startup_pg_mismatch | ff_hot_low iload=2e-06 sample 5 | 14.7631 | us | schematic |
| startup_pg_mismatch | ff_rc_high iload=2e-06 sample 1 | 25.2548 | us | schematic |
| startup_pg_mismatch | ff_rc_high iload=2e-06 sample 2 | 22.7646 | us | schematic |
| startup_pg_mismatch | ff_rc_high iload=2e-06 sample 3 | 21.9663 | us | schematic |
| startup_pg_mismatch | ff_rc_high iload=2e-06 sample 4 | 23.1587 | us | schematic |
| startup_pg_mismatch | ff_rc_high iload=2e-06 sample 5 | 21.0655 | us | schematic |
| startup_pg_mismatch | ss_rc_low iload=2e-06 sample 1 | 26.7359 | us | schematic |
| startup_pg_mismatch | ss_rc_low iload=2e-06 sample 2 | 25.037 | us | schematic |
| startup_pg_mismatch | ss_rc_low iload=2e-06 sample 3 | 23.6256 | us | schematic |
| startup_pg_mismatch | ss_rc_low iload=2e-06 sample 4 | 24.633 | us | schematic |
| startup_pg_mismatch | ss_rc_low iload=2e-06 sample 5 | 22.6381 | us | schematic |
| pg_rise | ss_hot iload=0 | 90.7762 | % | schematic |
| pg_rise | ss_hot iload=2e-06 | 90.9784 | % | schematic |
| pg_rise | ff_cold iload=0 | 90.8833 | % | schematic |
| pg_rise | ff_cold iload=2e-06 | 90.9304 | % | schematic |
| pg_rise | ff_hot_low iload=0 | 90.3249 | % | schematic |
| pg_rise | ff_hot_low iload=2e-06 | 90.7652 | % | schematic |
| pg_rise | ff_rc_high iload=0 | 90.0967 | % | schematic |
| pg_rise | ff_rc_high iload=2e-06 | 90.7528 | % | schematic |
| pg_rise | ss_rc_low iload=0 | 90.8686 | % | schematic |
| pg_rise | ss_rc_low iload=2e-06 | 90.9182 | % | schematic |
| pg_rise_mismatch | ss_hot iload=2e-06 sample 1 | 92.5817 | % | schematic |
| pg_rise_mismatch | ss_hot iload=2e-06 sample 2 | 89.739 | % | schematic |
| pg_rise_mismatch | ss_hot iload=2e-06 sample 3 | 89.9937 | % | schematic |
| pg_rise_mismatch | ss_hot iload=2e-06 sample 4 | 91.0736 | % | schematic |
| pg_rise_mismatch | ss_hot iload=2e-06 sample 5 | 89.8726 | % | schematic |
| pg_rise_mismatch | ff_cold iload=2e-06 sample 1 | 92.5534 | % | schematic |
| pg_rise_mismatch | ff_cold iload=2e-06 sample 2 | 89.7946 | % | schematic |
| pg_rise_mismatch | ff_cold iload=2e-06 sample 3 | 89.9293 | % | schematic |
| pg_rise_mismatch | ff_cold iload=2e-06 sample 4 | 91.0704 | % | schematic |
| pg_rise_mismatch | ff_cold iload=2e-06 sample 5 | 89.877 | % | schematic |
| pg_rise_mismatch | ff_hot_low iload=2e-06 sample 1 | 92.3095 | % | schematic |
| pg_rise_mismatch | ff_hot_low iload=2e-06 sample 2 | 89.2201 | % | schematic |
| pg_rise_mismatch | ff_hot_low iload=2e-06 sample 3 | 89.6317 | % | schematic |
| pg_rise_mismatch | ff_hot_low iload=2e-06 sample 4 | 90.7683 | % | schematic |
| pg_rise_mismatch | ff_hot_low iload=2e-06 sample 5 | 89.5533 | % | schematic |
| pg_rise_mismatch | ff_rc_high iload=2e-06 sample 1 | 92.6183 | % | schematic |
| pg_rise_mismatch | ff_rc_high iload=2e-06 sample 2 | 89.4994 | % | schematic |
| pg_rise_mismatch | ff_rc_high iload=2e-06 sample 3 | 89.7692 | % | schematic |
| pg_rise_mismatch | ff_rc_high iload=2e-06 sample 4 | 90.9388 | % | schematic |
| pg_rise_mismatch | ff_rc_high iload=2e-06 sample 5 | 89.7528 | % | schematic |
| pg_rise_mismatch | ss_rc_low iload=2e-06 sample 1 | 92.3806 | % | schematic |
| pg_rise_mismatch | ss_rc_low iload=2e-06 sample 2 | 89.8122 | % | schematic |
| pg_rise_mismatch | ss_rc_low iload=2e-06 sample 3 | 89.9955 | % | schematic |
| pg_rise_mismatch | ss_rc_low iload=2e-06 sample 4 | 90.9788 | % | schematic |
| pg_rise_mismatch | ss_rc_low iload=2e-06 sample 5 | 89.9607 | % | schematic |
| pg_rise_startup | ss_hot iload=0 | 91.6744 | % | schematic |
| pg_rise_startup | ss_hot iload=2e-06 | 91.5801 | % | schematic |
| pg_rise_startup | ff_cold iload=0 | 93.1612 | % | schematic |
| pg_rise_startup | ff_cold iload=2e-06 | 93.5329 | % | schematic |
| pg_rise_startup | ff_hot_low iload=0 | 92.0431 | % | schematic |
| pg_rise_startup | ff_hot_low iload=2e-06 | 91.7986 | % | schematic |
| pg_rise_startup | ff_rc_high iload=0 | 91.4825 | % | schematic |
| pg_rise_startup | ff_rc_high iload=2e-06 | 91.5479 | % | schematic |
| pg_rise_startup | ss_rc_low iload=0 | 93.4375 | % | schematic |
| pg_rise_startup | ss_rc_low iload=2e-06 | 93.7976 | % | schematic |
| pg_rise_startup_mismatch | ss_hot iload=2e-06 sample 1 | 93.5177 | % | schematic |
| pg_rise_startup_mismatch | ss_hot iload=2e-06 sample 2 | 90.8307 | % | schematic |
| pg_rise_startup_mismatch | ss_hot iload=2e-06 sample 3 | 90.7936 | % | schematic |
| pg_rise_startup_mismatch | ss_hot iload=2e-06 sample 4 | 91.8191 | % | schematic |
| pg_rise_startup_mismatch | ss_hot iload=2e-06 sample 5 | 90.4567 | % | schematic |
| pg_rise_startup_mismatch | ff_cold iload=2e-06 sample 1 | 95.5476 | % | schematic |
| pg_rise_startup_mismatch | ff_cold iload=2e-06 sample 2 | 93.0725 | % | schematic |
| pg_rise_startup_mismatch | ff_cold iload=2e-06 sample 3 | 92.3398 | % | schematic |
| pg_rise_startup_mismatch | ff_cold iload=2e-06 sample 4 | 93.9134 | % | schematic |
| pg_rise_startup_mismatch | ff_cold iload=2e-06 sample 5 | 91.8653 | % | schematic |
| pg_rise_startup_mismatch | ff_hot_low iload=2e-06 sample 1 | 93.6367 | % | schematic |
| pg_rise_startup_mismatch | ff_hot_low iload=2e-06 sample 2 | 90.8934 | % | schematic |
| pg_rise_startup_mismatch | ff_hot_low iload=2e-06 sample 3 | 91.0378 | % | schematic |
| pg_rise_startup_mismatch | ff_hot_low iload=2e-06 sample 4 | 92.1956 | % | schematic |
| pg_rise_startup_mismatch | ff_hot_low iload=2e-06 sample 5 | 90.6198 | % | schematic |
| pg_rise_startup_mismatch | ff_rc_high iload=2e-06 sample 1 | 93.5237 | % | schematic |
| pg_rise_startup_mismatch | ff_rc_high iload=2e-06 sample 2 | 90.4843 | % | schematic |
| pg_rise_startup_mismatch | ff_rc_high iload=2e-06 sample 3 | 90.4014 | % | schematic |
| pg_rise_startup_mismatch | ff_rc_high iload=2e-06 sample 4 | 91.5179 | % | schematic |
| pg_rise_startup_mismatch | ff_rc_high iload=2e-06 sample 5 | 90.1612 | % | schematic |
| pg_rise_startup_mismatch | ss_rc_low iload=2e-06 sample 1 | 95.6414 | % | schematic |
| pg_rise_startup_mismatch | ss_rc_low iload=2e-06 sample 2 | 93.027 | % | schematic |
| pg_rise_startup_mismatch | ss_rc_low iload=2e-06 sample 3 | 92.79 | % | schematic |
| pg_rise_startup_mismatch | ss_rc_low iload=2e-06 sample 4 | 93.7628 | % | schematic |
| pg_rise_startup_mismatch | ss_rc_low iload=2e-06 sample 5 | 92.1309 | % | schematic |
| headroom_rail | ss_hot iload=0 | 1.16972 | V | schematic |
| headroom_rail | ss_hot iload=2e-06 | 1.16965 | V | schematic |
| headroom_rail | ff_cold iload=0 | 1.21671 | V | schematic |
| headroom_rail | ff_cold iload=2e-06 | 1.2166 | V | schematic |
| headroom_rail | ff_hot_low iload=0 | 1.16772 | V | schematic |
| headroom_rail | ff_hot_low iload=2e-06 | 1.16766 | V | schematic |
| headroom_rail | ff_rc_high iload=0 | 1.16212 | V | schematic |
| headroom_rail | ff_rc_high iload=2e-06 | 1.16204 | V | schematic |
| headroom_rail | ss_rc_low iload=0 | 1.21301 | V | schematic |
| headroom_rail | ss_rc_low iload=2e-06 | 1.21264 | V | schematic |
| storage_rise | ss_hot iload=0 | 1.19416 | V | schematic |
| storage_rise | ss_hot iload=2e-06 | 1.20868 | V | schematic |
| storage_rise | ff_cold iload=0 | 1.24628 | V | schematic |
| storage_rise | ff_cold iload=2e-06 | 1.25762 | V | schematic |
| storage_rise | ff_hot_low iload=0 | 1.20119 | V | schematic |
| storage_rise | ff_hot_low iload=2e-06 | 1.21158 | V | schematic |
| storage_rise | ff_rc_high iload=0 | 1.18564 | V | schematic |
| storage_rise | ff_rc_high iload=2e-06 | 1.20064 | V | schematic |
| storage_rise | ss_rc_low iload=0 | 1.24423 | V | schematic |
| storage_rise | ss_rc_low iload=2e-06 | 1.2629 | V | schematic |
| storage_rise_dropout | ss_hot iload=0 | 1.23933 | V | schematic |
| storage_rise_dropout | ss_hot iload=2e-06 | 1.23496 | V | schematic |
| storage_rise_dropout | ff_cold iload=0 | 1.25848 | V | schematic |
| storage_rise_dropout | ff_cold iload=2e-06 | 1.2483 | V | schematic |
| storage_rise_dropout | ff_hot_low iload=0 | 1.23065 | V | schematic |
| storage_rise_dropout | ff_hot_low iload=2e-06 | 1.26106 | V | schematic |
| storage_rise_dropout | ff_rc_high iload=0 | 1.2013 | V | schematic |
| storage_rise_dropout | ff_rc_high iload=2e-06 | 1.24091 | V | schematic |
| storage_rise_dropout | ss_rc_low iload=0 | 1.21031 | V | schematic |
| storage_rise_dropout | ss_rc_low iload=2e-06 | 1.21036 | V | schematic |
| storage_fall | ss_hot iload=0 | 1.1535 | V | schematic |
| storage_fall | ss_hot iload=2e-06 | 1.15596 | V | schematic |
| storage_fall | ff_cold iload=0 | 1.20114 | V | schematic |
| storage_fall | ff_cold iload=2e-06 | 1.20229 | V | schematic |
| storage_fall | ff_hot_low iload=0 | 1.15138 | V | schematic |
| storage_fall | ff_hot_low iload=2e-06 | 1.15251 | V | schematic |
| storage_fall | ff_rc_high iload=0 | 1.14591 | V | schematic |
| storage_fall | ff_rc_high iload=2e-06 | 1.14847 | V | schematic |
| storage_fall | ss_rc_low iload=0 | 1.19793 | V | schematic |
| storage_fall | ss_rc_low iload=2e-06 | 1.19792 | V | schematic |
| startup_peak | ss_hot iload=0 | 1.16615 | V | schematic |
| startup_peak | ss_hot iload=2e-06 | 1.16615 | V | schematic |
| startup_peak | ff_cold iload=0 | 1.21344 | V | schematic |
| startup_peak | ff_cold iload=2e-06 | 1.21348 | V | schematic |
| startup_peak | ff_hot_low iload=0 | 1.16452 | V | schematic |
| startup_peak | ff_hot_low iload=2e-06 | 1.16451 | V | schematic |
| startup_peak | ff_rc_high iload=0 | 1.15801 | V | schematic |
| startup_peak | ff_rc_high iload=2e-06 | 1.158 | V | schematic |
| startup_peak | ss_rc_low iload=0 | 1.2103 | V | schematic |
| startup_peak | ss_rc_low iload=2e-06 | 1.21034 | V | schematic |

## Printed figures

```
sense ss_hot iload=2e-06 pin_dbm=-10: code=-2, vmult=2.6615, rf_runs=12, rout_kohm=6.143, chain_vstore=2.6592, chain_drift_mv=2.878, chain_rail=1.1672, chain_pg=1.1672, lv_gate_max=1.1674, nplus_min=-0.0257, rf_min=-1.0005, isub_ua=20.38, vmult_isub=2.5363, source_voc=2.7087, source_kohm=15.79, rail_method=0, rail=1.1674, cpu_s=912.4
sense ff_cold iload=2e-06 pin_dbm=-10: code=2, vmult=2.8398, rf_runs=13, rout_kohm=0.8028, chain_vstore=2.8443, chain_drift_mv=1.857, chain_rail=1.2149, chain_pg=1.2149, lv_gate_max=1.2149, nplus_min=0.02, rf_min=-1.0187, isub_ua=10.54, vmult_isub=2.8313, source_voc=2.8413, source_kohm=0.4698, rail_method=0, rail=1.2142, cpu_s=954.1
sense ff_hot_low iload=2e-06 pin_dbm=-10: code=2, vmult=2.4589, rf_runs=4, rout_kohm=11.46, chain_vstore=2.4617, chain_drift_mv=2.577, chain_rail=1.1665, chain_pg=1.1665, lv_gate_max=1.1666, nplus_min=-0.0722, rf_min=-0.9589, isub_ua=9.216, vmult_isub=2.3533, source_voc=2.4965, source_kohm=11.47, rail_method=0, rail=1.1661, cpu_s=332.7
sense ff_rc_high iload=2e-06 pin_dbm=-10: code=5, vmult=2.3813, rf_runs=9, rout_kohm=1.167, chain_vstore=2.3837, chain_drift_mv=3.257, chain_rail=1.1603, chain_pg=1.1603, lv_gate_max=1.1605, nplus_min=-0.093, rf_min=-0.9467, isub_ua=7.275, vmult_isub=2.3728, source_voc=2.3827, source_kohm=0.4814, rail_method=0, rail=1.1602, cpu_s=637.9
sense ss_rc_low iload=2e-06 pin_dbm=-10: code=-5, vmult=3.1087, rf_runs=6, rout_kohm=161.7, chain_vstore=3.0985, chain_drift_mv=0.21, chain_rail=1.2098, chain_pg=1.2098, lv_gate_max=1.2104, nplus_min=0.0883, rf_min=-1.0559, isub_ua=25.75, vmult_isub=-1.0552, source_voc=3.6422, source_kohm=164.5, rail_method=0, rail=1.2104, cpu_s=473.7
sense ss_hot iload=0 pin_dbm=3: code=-2, vmult=2.6838, rf_runs=12, rout_kohm=0.4875, chain_vstore=2.6839, chain_drift_mv=-4.184, chain_rail=1.1675, chain_pg=1.1675, lv_gate_max=1.1675, nplus_min=-0.2363, rf_min=-1.2617, isub_ua=544, vmult_isub=2.4186, source_voc=2.6843, source_kohm=0.4875, rail_method=0, rail=1.1674, cpu_s=990.2
sense ff_cold iload=0 pin_dbm=3: code=2, vmult=2.8557, rf_runs=13, rout_kohm=0.3523, chain_vstore=2.8565, chain_drift_mv=2.783, chain_rail=1.2142, chain_pg=1.2142, lv_gate_max=1.2143, nplus_min=-0.1937, rf_min=-1.2686, isub_ua=493.6, vmult_isub=2.6818, source_voc=2.8561, source_kohm=0.3519, rail_method=0, rail=1.2142, cpu_s=1061.4
sense ff_hot_low iload=0 pin_dbm=3: code=2, vmult=2.4817, rf_runs=4, rout_kohm=1.17, chain_vstore=2.4803, chain_drift_mv=-1.351, chain_rail=1.166, chain_pg=1.166, lv_gate_max=1.1661, nplus_min=-0.3035, rf_min=-1.2494, isub_ua=499.6, vmult_isub=1.8974, source_voc=2.4832, source_kohm=1.17, rail_method=0, rail=1.166, cpu_s=306.9
sense ff_rc_high iload=0 pin_dbm=3: code=5, vmult=2.4031, rf_runs=8, rout_kohm=0.5335, chain_vstore=2.4023, chain_drift_mv=-4.137, chain_rail=1.1602, chain_pg=1.1602, lv_gate_max=1.1602, nplus_min=-0.3347, rf_min=-1.2458, isub_ua=486.2, vmult_isub=2.1437, source_voc=2.4034, source_kohm=0.3569, rail_method=0, rail=1.1602, cpu_s=675.8
sense ss_rc_low iload=0 pin_dbm=3: code=-5, vmult=3.1399, rf_runs=9, rout_kohm=0.4551, chain_vstore=3.1401, chain_drift_mv=1.932, chain_rail=1.2104, chain_pg=1.2104, lv_gate_max=1.2105, nplus_min=-0.0984, rf_min=-1.2837, isub_ua=553.2, vmult_isub=2.8881, source_voc=3.141, source_kohm=0.9366, rail_method=0, rail=1.2104, cpu_s=762.4
quiescent ss_hot vdd=1.6: rail_v=1.1934, vref_v=0.98549, iq_ua=1.0123
quiescent ss_hot vdd=2.0: rail_v=1.1924, vref_v=0.98675, iq_ua=1.0261
quiescent ss_hot vdd=3.3: rail_v=1.1897, vref_v=0.98926, iq_ua=1.0571
quiescent ff_cold vdd=1.6: rail_v=1.1931, vref_v=0.98467, iq_ua=1.0866
quiescent ff_cold vdd=2.0: rail_v=1.1924, vref_v=0.98581, iq_ua=1.103
quiescent ff_cold vdd=3.3: rail_v=1.1898, vref_v=0.9881, iq_ua=1.1402
quiescent ff_hot_low vdd=1.6: rail_v=1.1451, vref_v=0.94624, iq_ua=1.3001
quiescent ff_hot_low vdd=2.0: rail_v=1.1443, vref_v=0.94743, iq_ua=1.3162
quiescent ff_hot_low vdd=3.3: rail_v=1.1419, vref_v=0.94991, iq_ua=1.3539
quiescent ff_rc_high vdd=1.6: rail_v=1.1073, vref_v=0.91599
quiescent ff_rc_high vdd=2.0: rail_v=1.1063, vref_v=0.9171
quiescent ff_rc_high vdd=3.3: rail_v=1.1033, vref_v=0.91949
quiescent ss_rc_low vdd=1.6: rail_v=1.2749, vref_v=1.0519, iq_ua=1.1574
quiescent ss_rc_low vdd=2.0: rail_v=1.2753, vref_v=1.0532, iq_ua=1.19
quiescent ss_rc_low vdd=3.3: rail_v=1.273, vref_v=1.0556, iq_ua=1.2305
startup ss_hot iload=0: rail_final_v=1.1928, t_rail_us=31.112, peak_mv=0.0026206, pg_rise_pct=91.674, pg_fall_pct=87.101, pg_rise_slow_pct=90.776, t_pg_us=23.448
startup ss_hot iload=2e-06: rail_final_v=1.1928, t_rail_us=31.093, peak_mv=0.0025804, pg_rise_pct=91.58, pg_fall_pct=87.29, pg_rise_slow_pct=90.978, t_pg_us=23.749
startup ff_cold iload=0: rail_final_v=1.1927, t_rail_us=20.929, peak_mv=0.18296, pg_rise_pct=93.161, pg_fall_pct=87.661, pg_rise_slow_pct=90.883, t_pg_us=19.856
startup ff_cold iload=2e-06: rail_final_v=1.1927, t_rail_us=21.533, peak_mv=0.21306, pg_rise_pct=93.533, pg_fall_pct=87.867, pg_rise_slow_pct=90.93, t_pg_us=20.157
startup ff_hot_low iload=0: rail_final_v=1.1447, t_rail_us=20.39, peak_mv=0.010656, pg_rise_pct=92.043, pg_fall_pct=86.68, pg_rise_slow_pct=90.325, t_pg_us=15.563
startup ff_hot_low iload=2e-06: rail_final_v=1.1446, t_rail_us=20.237, peak_mv=0.014878, pg_rise_pct=91.799, pg_fall_pct=87.148, pg_rise_slow_pct=90.765, t_pg_us=15.665
startup ff_rc_high iload=0: rail_final_v=1.1067, peak_mv=0.0032113, pg_rise_pct=91.483, pg_fall_pct=86.442, pg_rise_slow_pct=90.097, t_pg_us=22.466
startup ff_rc_high iload=2e-06: rail_final_v=1.1067, peak_mv=0.0031935, pg_rise_pct=91.548, pg_fall_pct=86.909, pg_rise_slow_pct=90.753, t_pg_us=22.662
startup ss_rc_low iload=0: rail_final_v=1.2756, t_rail_us=24.823, peak_mv=4.6027, pg_rise_pct=93.438, pg_fall_pct=87.942, pg_rise_slow_pct=90.869, t_pg_us=24.041
startup ss_rc_low iload=2e-06: rail_final_v=1.2756, t_rail_us=25.173, peak_mv=0.35923, pg_rise_pct=93.798, pg_fall_pct=88.084, pg_rise_slow_pct=90.918, t_pg_us=24.34
reframp ss_hot: vref_fast_v=0.98549, iref_na=197.62, settle_us=0
reframp ff_cold: vref_fast_v=0.9881, iref_na=208.97, settle_us=0
reframp ff_hot_low: vref_fast_v=0.94624, iref_na=253.35, settle_us=0
reframp ff_rc_high: vref_fast_v=0.91949, iref_na=193.59, settle_us=0
reframp ss_rc_low: vref_fast_v=1.0519, iref_na=219.08, settle_us=0
loop ss_hot iload=0: ugf_khz=63.242, dc_gain_db=55.251, top_gain_db=-112.01, pm_deg=55.367, gm_db=12.344
loop ss_hot iload=2e-06: ugf_khz=64.573, dc_gain_db=53.05, top_gain_db=-112, pm_deg=69.256, gm_db=18.193
loop ff_cold iload=0: ugf_khz=110.75, dc_gain_db=60.27, top_gain_db=-110.18, pm_deg=54.157, gm_db=11.827
loop ff_cold iload=2e-06: ugf_khz=113.95, dc_gain_db=60.182, top_gain_db=-110.18, pm_deg=66.791, gm_db=17.131
loop ff_hot_low iload=0: ugf_khz=101.6, dc_gain_db=58.763, top_gain_db=-106.87, pm_deg=52.173, gm_db=11.099
loop ff_hot_low iload=2e-06: ugf_khz=104.16, dc_gain_db=58.114, top_gain_db=-106.87, pm_deg=65.077, gm_db=16.068
loop ff_rc_high iload=0: ugf_khz=61.414, dc_gain_db=55.729, top_gain_db=-109.73, pm_deg=58.583, gm_db=13.981
loop ff_rc_high iload=2e-06: ugf_khz=63.282, dc_gain_db=55.639, top_gain_db=-109.73, pm_deg=72.488, gm_db=20.313
loop ss_rc_low iload=0: ugf_khz=88.724, dc_gain_db=28.629, top_gain_db=-113.82, pm_deg=60.774, gm_db=12.868
loop ss_rc_low iload=2e-06: the post of bench loop exited with 1: carvest.measure.MeasureError: loop gain is below unity at the lowest frequency; see build/crossings/spec/loop/ss_rc_low_iload_2e-06/post.log
sense ss_hot iload=2e-06 pin_dbm=-14: the command of bench sense had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/spec/sense/ss_hot_iload_2e-06_pin_dbm_-14/command.log
sense ff_cold iload=2e-06 pin_dbm=-14: code=2, vmult=1.9367, rf_runs=9, rout_kohm=336, chain_vstore=1.9285, chain_drift_mv=0.037, chain_rail=1.2154, chain_pg=1.2154, lv_gate_max=1.216, nplus_min=0.0015, rf_min=-0.7224, isub_ua=0.0048, vmult_isub=1.9351, source_voc=2.9899, source_kohm=336.8, rail_method=0, rail=1.216, cpu_s=630.4
sense ff_hot_low iload=2e-06 pin_dbm=-14: code=2, vmult=1.8222, rf_runs=10, rout_kohm=348.9, chain_vstore=1.8156, chain_drift_mv=0.026, chain_rail=1.1667, chain_pg=1.1667, lv_gate_max=1.1672, nplus_min=-0.036, rf_min=-0.6861, isub_ua=0.03416, vmult_isub=1.8103, source_voc=2.96, source_kohm=349.5, rail_method=0, rail=1.1672, cpu_s=663.9
sense ff_rc_high iload=2e-06 pin_dbm=-14: code=5, vmult=1.9545, rf_runs=10, rout_kohm=352.2, chain_vstore=1.9481, chain_drift_mv=-0.035, chain_rail=1.1606, chain_pg=1.1606, lv_gate_max=1.1612, nplus_min=-0.0167, rf_min=-0.6986, isub_ua=0.04445, vmult_isub=1.9388, source_voc=2.9861, source_kohm=355, rail_method=0, rail=1.1612, cpu_s=666
sense ss_rc_low iload=2e-06 pin_dbm=-14: the command of bench sense had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/spec/sense/ss_rc_low_iload_2e-06_pin_dbm_-14/command.log
headroom ss_hot iload=0: code=-2, rail_v=1.1697, pullup_mv=316.24, pass_vgs_mv=114.04, dc_gain_db=55.657, ugf_khz=64.5, pm_deg=55.478
headroom ss_hot iload=2e-06: code=-2, rail_v=1.1697, pullup_mv=234.19, pass_vgs_mv=196.16, dc_gain_db=54.38, ugf_khz=66.14, pm_deg=69.58
headroom ff_cold iload=0: code=2, rail_v=1.2167, pullup_mv=198.3, pass_vgs_mv=184.99, dc_gain_db=55.899, ugf_khz=101.9, pm_deg=53.925
headroom ff_cold iload=2e-06: code=2, rail_v=1.2166, pullup_mv=136.21, pass_vgs_mv=247.2, dc_gain_db=48.313, ugf_khz=102, pm_deg=66.01
headroom ff_hot_low iload=0: code=2, rail_v=1.1677, pullup_mv=362.15, pass_vgs_mv=70.13, dc_gain_db=58.426, ugf_khz=99.77, pm_deg=52.682
headroom ff_hot_low iload=2e-06: code=2, rail_v=1.1677, pullup_mv=288.94, pass_vgs_mv=143.4, dc_gain_db=57.533, ugf_khz=102.1, pm_deg=65.344
headroom ff_rc_high iload=0: code=5, rail_v=1.1621, pullup_mv=380.11, pass_vgs_mv=57.78, dc_gain_db=54.471, ugf_khz=55.88, pm_deg=59.183
headroom ff_rc_high iload=2e-06: code=5, rail_v=1.162, pullup_mv=297.22, pass_vgs_mv=140.73, dc_gain_db=53.981, ugf_khz=57.08, pm_deg=71.88
headroom ss_rc_low iload=0: code=-5, rail_v=1.213, pullup_mv=147.5, pass_vgs_mv=239.49, dc_gain_db=51.621, ugf_khz=116.9, pm_deg=51.45
headroom ss_rc_low iload=2e-06: code=-5, rail_v=1.2126, pullup_mv=87.53, pass_vgs_mv=299.83, dc_gain_db=34.338, ugf_khz=104.6, pm_deg=67.817
storage ss_hot iload=0: code=-2, rise_peak_v=1.1942, rise_min_v=1.1309, rise_final_v=1.1662, rise_settle_us=9.512, rise_pg_min_v=1.1309, dropout_peak_v=1.2393, dropout_min_v=1.1422, dropout_final_v=1.1662, dropout_settle_us=11.087, dropout_pg_min_v=1.1422, fall_peak_v=1.1712, fall_min_v=1.1535, fall_final_v=1.1698, fall_settle_us=0, fall_pg_min_v=1.1535, startup_peak_v=1.1662, startup_min_v=-2.4217e-10, startup_final_v=1.1662, startup_settle_us=23.02, startup_pg_min_v=1.0286
storage ss_hot iload=2e-06: code=-2, rise_peak_v=1.2087, rise_min_v=1.1273, rise_final_v=1.1662, rise_settle_us=3.2039, rise_pg_min_v=1.1273, dropout_peak_v=1.235, dropout_min_v=1.0801, dropout_final_v=1.1662, dropout_settle_us=9.5894, dropout_pg_min_v=1.0801, fall_peak_v=1.1718, fall_min_v=1.156, fall_final_v=1.1697, fall_settle_us=0, fall_pg_min_v=1.156, startup_peak_v=1.1662, startup_min_v=-2.4215e-10, startup_final_v=1.1662, startup_settle_us=25.444, startup_pg_min_v=1.0232
storage ff_cold iload=0: code=2, rise_peak_v=1.2463, rise_min_v=1.176, rise_final_v=1.2133, rise_settle_us=6.7438, rise_pg_min_v=1.176, dropout_peak_v=1.2585, dropout_min_v=1.1126, dropout_final_v=1.2133, dropout_settle_us=7.3302, dropout_pg_min_v=1.1126, fall_peak_v=1.2167, fall_min_v=1.2011, fall_final_v=1.2167, fall_settle_us=0, fall_pg_min_v=1.2011, startup_peak_v=1.2134, startup_min_v=9.2498e-11, startup_final_v=1.2133, startup_settle_us=14.602, startup_pg_min_v=1.0933
storage ff_cold iload=2e-06: code=2, rise_peak_v=1.2576, rise_min_v=1.1747, rise_final_v=1.2133, rise_settle_us=5.6002, rise_pg_min_v=1.1747, dropout_peak_v=1.2483, dropout_min_v=1.0483, dropout_final_v=1.2133, dropout_settle_us=7.3726, dropout_pg_min_v=1.1697, fall_peak_v=1.2165, fall_min_v=1.2023, fall_final_v=1.2165, fall_settle_us=0, fall_pg_min_v=1.2023, startup_peak_v=1.2135, startup_min_v=9.2491e-11, startup_final_v=1.2133, startup_settle_us=15.278, startup_pg_min_v=1.0933
storage ff_hot_low iload=0: code=2, rise_peak_v=1.2012, rise_min_v=1.1272, rise_final_v=1.1645, rise_settle_us=7.3616, rise_pg_min_v=1.1272, dropout_peak_v=1.2307, dropout_min_v=1.1241, dropout_final_v=1.1645, dropout_settle_us=7.9097, dropout_pg_min_v=1.1241, fall_peak_v=1.1678, fall_min_v=1.1514, fall_final_v=1.1678, fall_settle_us=0, fall_pg_min_v=1.1514, startup_peak_v=1.1645, startup_min_v=5.417e-09, startup_final_v=1.1645, startup_settle_us=13.643, startup_pg_min_v=1.048
storage ff_hot_low iload=2e-06: code=2, rise_peak_v=1.2116, rise_min_v=1.1233, rise_final_v=1.1645, rise_settle_us=6.3557, rise_pg_min_v=1.1233, dropout_peak_v=1.2611, dropout_min_v=1.1163, dropout_final_v=1.1645, dropout_settle_us=7.5889, dropout_pg_min_v=1.1162, fall_peak_v=1.1677, fall_min_v=1.1525, fall_final_v=1.1677, fall_settle_us=0, fall_pg_min_v=1.1525, startup_peak_v=1.1645, startup_min_v=5.4166e-09, startup_final_v=1.1645, startup_settle_us=15.208, startup_pg_min_v=1.043
storage ff_rc_high iload=0: code=5, rise_peak_v=1.1856, rise_min_v=1.1253, rise_final_v=1.158, rise_settle_us=10.68, rise_pg_min_v=1.1253, dropout_peak_v=1.2013, dropout_min_v=1.1235, dropout_final_v=1.158, dropout_settle_us=14.155, dropout_pg_min_v=-0.00020303, fall_peak_v=1.1644, fall_min_v=1.1459, fall_final_v=1.1621, fall_settle_us=0, fall_pg_min_v=1.1459, startup_peak_v=1.158, startup_min_v=2.9358e-09, startup_final_v=1.158, startup_settle_us=25.262, startup_pg_min_v=1.0366
storage ff_rc_high iload=2e-06: code=5, rise_peak_v=1.2006, rise_min_v=1.1215, rise_final_v=1.158, rise_settle_us=3.0753, rise_pg_min_v=1.1215, dropout_peak_v=1.2409, dropout_min_v=1.1196, dropout_final_v=1.158, dropout_settle_us=13.962, dropout_pg_min_v=-0.00019277, fall_peak_v=1.1665, fall_min_v=1.1485, fall_final_v=1.1621, fall_settle_us=0, fall_pg_min_v=1.1485, startup_peak_v=1.158, startup_min_v=2.9356e-09, startup_final_v=1.158, startup_settle_us=26.922, startup_pg_min_v=1.026
storage ss_rc_low iload=0: code=-5, rise_peak_v=1.2442, rise_min_v=1.1748, rise_final_v=1.2101, rise_settle_us=6.1604, rise_pg_min_v=1.1748, dropout_peak_v=1.2103, dropout_min_v=0.044625, dropout_final_v=1.2101, dropout_settle_us=13.549, dropout_pg_min_v=1.0852, fall_peak_v=1.213, fall_min_v=1.1979, fall_final_v=1.213, fall_settle_us=0, fall_pg_min_v=1.1979, startup_peak_v=1.2103, startup_min_v=-1.3541e-09, startup_final_v=1.2101, startup_settle_us=13.912, startup_pg_min_v=1.0893
storage ss_rc_low iload=2e-06: code=-5, rise_peak_v=1.2629, rise_min_v=1.1771, rise_final_v=1.2101, rise_settle_us=5.1582, rise_pg_min_v=1.1771, dropout_peak_v=1.2104, dropout_min_v=0.023069, dropout_final_v=1.2101, dropout_settle_us=14.195, dropout_pg_min_v=1.0852, fall_peak_v=1.2116, fall_min_v=1.1979, fall_final_v=1.2116, fall_settle_us=0, fall_pg_min_v=1.1979, startup_peak_v=1.2103, startup_min_v=-1.3539e-09, startup_final_v=1.2101, startup_settle_us=14.558, startup_pg_min_v=1.084
```
