# Limiter

The limiter holds `vstore` at or below 3.3 V when the carrier is strong. Two weak pfet_g5v0d10v5 diodes, each in its own well, feed about 12 Mohm of res_xhigh_po to `vss`. Their lower end (`gate`) drives a 6 um nfet_g5v0d10v5 trip device, which pulls `drive` down against 6 Mohm from `vstore`. `drive` is the gate of a 12 um pfet_g5v0d10v5 shunt from `vstore` to `vss`. Once the trip device conducts, the shunt's gate swings most of the way to `vss`, so the shunt can be small and the knee is sharp.

The stack carries under 20 nA at 2.0 V, and the trip device and shunt are off there, so the limiter's current at the sensitivity point is mostly the stack's own. The light `gate` node (the trip device, the stack and the resistor ends) lets a 0.2 pF cap_mim_m3_1 from `vstore` lift it while storage rises. The shunt is then on before storage passes its settled clamp when the carrier returns. The capacitor's top plate is on `gate` and its bottom plate (metal3) on `vstore`, because the bottom plate's capacitance to the substrate would otherwise load `gate`.

The feed-forward acts on every fast rise, so it caps the storage slope. With the 0.13 pF of the first drawn limiter the cap was near 0.5 V/us, and at -6 dBm with no load storage reached 1.6 V after 2.0 to 2.1 us instead of 1.1 to 1.3 us with the first-cut limiter. The 0.2 pF, sized for the fast rise of the earlier clamp-stage multiplier, lowers the cap to roughly 0.3 V/us, which was not simulated at -6 dBm (see `failures/limiter-rise-overshoot.md`).

## Ports

| Port | Direction | Function |
|---|---|---|
| vstore | in | clamped storage node |
| vss | supply | ground and substrate |

## Devices

| Device | Size | Reason |
|---|---|---|
| stack xp1, xp2 | pfet_g5v0d10v5 w=0.42 l=4 | low w/l keeps the stack under 20 nA at 2.0 V, ff, 70 C |
| pull-down xr1, xr2 | res_xhigh_po w=0.35 l=1050 each | about 12 Mohm, so the stack reaches the trip with well under 100 nA |
| feed-forward xff | cap_mim_m3_1 10 um x 10 um | 0.2 pF, so the trip fires early enough on a storage rise of several volts per microsecond |
| trip xa1 to xa3 | nfet_g5v0d10v5 w=2 l=1 each | trips near 0.9 V of `gate` at ss, 0 C, and pulls the shunt's gate down within tens of ns |
| pull-up xru | res_xhigh_po w=0.35 l=1050 | 6 Mohm, so the trip needs a few hundred nA |
| shunt xs1 to xs6 | pfet_g5v0d10v5 w=2 l=1 each | about 0.8 mA at 3.3 V, ss, 0 C, well above what the multiplier delivers at +3 dBm |

## Results

The clamp, rise and leakage rows are those of `signoff/limiter.toml`, judged on the extracted netlist in the CI run of commit 3a4b732, which ends `SIGNOFF PASS`. The rise bench starts from storage at 2.5 V (about its level at -10 dBm under the regulator's load) and steps the carrier to +3 dBm. The multiplier that feeds the limiter in these benches is the seven-stage odd pump's schematic, through the board match of the extracted cell.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| settled storage at +3 dBm, no load (clamp.vstore) | 2.814 V | 3.066 V | 2.484 V | at most 3.3 V |
| storage peak on the carrier step (rise.peak) | 2.939 V | 3.167 V | 2.514 V | at most 3.3 V |
| current at 2.0 V (leak.ileak_na) | 8.7 nA | 3.4 nA | 20.6 nA | at most 50 nA |

In the whole chain (the sense bench in the same CI run, extracted multiplier and limiter) storage settles at 2.812, 3.065 and 2.482 V at +3 dBm with no load, and at -10 dBm and 2 uA on the limiter's knee at every corner, at 2.794 V (tt), 3.048 V (ss_cold) and 2.459 V (ff_hot). The `carrier` bench's return from a 5 us gap at +3 dBm peaks at 2.893 V at tt and 3.161 V at ss_cold (same run).

At ff_hot the knee (about 2.45 V) is where -10 dBm already brings storage. The spread of the thresholds in the sense path is about 0.55 V between ss_cold and ff_hot, so a knee much above 2.5 V at ff_hot would put the clamp above 3.3 V at ss_cold.

## Layout

`layout/limiter.py` draws the cell with gdstk, and `make build/gds/limiter.gds` builds it. The cell is 78.7 um x 61.0 um (4801 um2). The devices sit in one row at the bottom: the `vstore` well holding its tap, the upper stack diode and the six shunt fingers, then the `s1` well holding its tap and the lower stack diode, then the trip device and a substrate tap. Each device has its own strips of li and metal1 rising to six metal2 tracks, one per net. The three resistors are serpentines of 22 legs above the tracks, and the capacitor is at the right with a metal3 island under its metal4 top plate connection. The resistors are drawn to an extracted length of 1050 um, so the schematic carries the drawn length. `vstore` and `vss` are labelled on their metal2 tracks. `python3 layout/limiter.py doc/limiter_layout.png` draws the picture below.

![limiter layout](limiter_layout.png)
