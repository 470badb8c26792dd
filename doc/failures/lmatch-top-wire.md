# L-match tuned without the top cell's wire estimate on rf

The model bench fits the multiplier's law from runs of the multiplier alone. Its first runs at ff_hot left out the top cell's wire estimates (10 fF on `rf`, 20 fF on `vstore`, in `spice/carvest.spice`) and put the model's storage at -10 dBm and 2 uA 4.7% above the whole chain's 2.107 V. The cause was found with the multiplier alone at -10 dBm and 2.1 V of held storage, extracted, ff and 70 C (scratch decks at commit ee9101f): its net output current is 4.50 uA bare, 4.48 uA with the limiter beside it, and 3.08 uA with the 10 fF on `rf`. The board's shunt capacitor (198.7 fF) was tuned on the multiplier alone, so the chain's own 10 fF detunes the match, and at ff the multiplier has least current to spare.

The model bench now runs the multiplier with the top cell's wire estimates, read from `spice/carvest.spice`, so its fit is of the block as the chain loads it, and the agreement at ff_hot is 1.1%.

The board match was not retuned in this cut. Every locked row is met with it, and a new match moves every RF figure. A retune with the wire estimate in place (about 10 fF less on the board) is the expected fix, and it would raise storage at ff_hot. By estimate it would not be enough for the carrier-gap row: the limiter clamps storage near 2.48 V at ff and 70 C, and 5.9 uA for 5 us takes about 1.5 V off 20 pF, which leaves storage below the 1.26 V that the rail needs at its 0.10 V dropout.
