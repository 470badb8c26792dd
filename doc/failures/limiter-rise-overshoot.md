# Limiter overshoot on a carrier return

With storage settled at 2.5 V (as at -10 dBm) and the carrier stepped to +3 dBm, storage rose at about 1.2 V/us and peaked at 3.425 V at ss and 0 C against a settled clamp of 3.209 V (3.217 V and 2.870 V at tt and ff_hot). The run was the multiplier's schematic through the L-match into 20 pF with the first-cut limiter (schematic of commit 5bff9e5).

The shunt's gate was 60 um of nfet_g5v0d10v5 at l = 1, about 0.2 pF, and the stack charged it through 12 Mohm with tens of nanoamps. The gate lagged storage by several hundred nanoseconds, so the multiplier's full current went into storage until the gate caught up.

Three changes were tried in turn.

| Attempt | Peak at ss, 0 C | Settled | What went wrong |
|---|---|---|---|
| shunt at l = 0.5, a quarter of the gate area | not simulated | | in a dc sweep the current at 2.0 V, ff, 70 C rose from 28 to 57 nA, over the 50 nA budget |
| feed-forward MIM of 0.17 pF from `vstore` to the old gate | 3.325 V | 3.245 V | the large gate still needed more charge than the capacitor divider gives |
| small trip nfet driving a 4 um pmos shunt, no feed-forward | 3.375 V | none | the sense node lagged and the two-stage loop went into a relaxation oscillation between 2.93 and 3.37 V |

The fix combines the last two. The stack now drives only the gate of a small trip nfet, whose drain pulls the gate of a 4 um pfet_g5v0d10v5 shunt down against 6 Mohm from `vstore`. A 0.13 pF cap_mim_m3_1 from `vstore` to the sense gate lifts the gate with storage during a rise, which removes the lag and damps the loop. The peak is now 3.194 V at ss and 0 C on the schematic and 3.228 V extracted, with the knee sharper than before.

The feed-forward also acts on a rise from 0 V, so the limiter caps any storage slope near 0.5 V/us. At -6 dBm with no load, storage reaches 1.6 V after 2.0 to 2.1 us (extracted) instead of 1.1 to 1.3 us. That is within the 5 us of the wake budget. The envelope model's soft clamp does not show it.

## After the clamp stage

The clamp-stage multiplier no longer loses most of its input power to the substrate, so at +3 dBm it drives storage several times harder, about 140 uA into 3.3 V at ss and 0 C, and on the same step storage rises at about 6 V/us. With the limiter above, the extracted peak at ss and 0 C rose to 3.357 V (`signoff run signoff/limiter.toml` at commit c93a36f). The trip device pulled the shunt's larger gate down too slowly, and the shunt then had to catch up with a full stage of overshoot. Three changes were made in turn, each kept.

| Change | Peak at ss, 0 C, schematic | Peak at ss, 0 C, extracted | Settled clamp at ss, 0 C |
|---|---|---|---|
| shunt from 4 um to 12 um | 3.304 V | not run | 3.151 V |
| trip device from 2 um to 6 um | 3.261 V | 3.311 V (commit 2fc3fe8) | 3.084 V |
| feed-forward from 0.13 pF to 0.2 pF | 3.217 V | 3.257 V (commit 81cc98a) | 3.083 V |

The extracted figures are from `signoff run signoff/limiter.toml`, which then passes at every corner, and the schematic ones from `signoff sim signoff/limiter.toml rise clamp --corner ss_cold --schematic`. The current at 2.0 V at ff and 70 C went from 19.8 to 20.6 nA. The larger feed-forward lowers the storage slope that the limiter lets pass on a wake, and that was not simulated again.
