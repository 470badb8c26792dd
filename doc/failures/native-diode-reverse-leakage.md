# Native diode reverse leakage at the shortest length

The first multiplier sizing used sky130_fd_pr__nfet_03v3_nvt at l=0.5. A dc sweep at tt showed about 18 uA/um with the gate on the source and 1 V across the device, so each diode-connected device conducted backwards about as much as the whole load draws forwards.

At l=0.5 the native device's threshold sits near -0.2 V. At l=0.9, the longest bin, the same sweep gives 0.6 uA/um with the source at vss and falls to 10 nA/um with the source 1 V up, because the body effect raises the threshold along the chain.

Every diode is now w=2, l=0.9. The first diode keeps one hazard: its rf terminal swings below vss, which biases its body forward and lets it conduct backwards once the carrier amplitude passes about 1.1 V. This limits the rf node near 1.1 V at -10 dBm and near 1.6 V at +3 dBm, whatever the stage count.
