# L-match tuned without the top cell's wire estimate on rf

The model bench fits the multiplier's law from runs of the multiplier alone. Its first runs at ff_hot left out the top cell's wire estimates (10 fF on `rf`, 20 fF on `vstore`, in `spice/carvest.spice`) and put the model's storage at -10 dBm and 2 uA 4.7% above the whole chain's 2.107 V. The cause was found with the multiplier alone at -10 dBm and 2.1 V of held storage, extracted, ff and 70 C (scratch decks at commit ee9101f): its net output current is 4.50 uA bare, 4.48 uA with the limiter beside it, and 3.08 uA with the 10 fF on `rf`. The board's shunt capacitor (198.7 fF) was tuned on the multiplier alone, so the chain's own 10 fF detunes the match, and at ff the multiplier has least current to spare.

The model bench now runs the multiplier with the top cell's wire estimates, read from `spice/carvest.spice`, so its fit is of the block as the chain loads it, and the agreement at ff_hot came to 1.1% with the four-stage cell (CI run of commit ee9101f).

The board match was then retuned for the six-stage cell with the wire estimates in the tuning deck (97.12 nH, 18.31 ohm, 194.9 fF, see the multiplier note), so the match now suits the chain as drawn. The four-stage figures above are from commit ee9101f and are kept to show the size of the effect.
