* carvest
.subckt carvest rf vss vstore vrail pg trim0 trim1 trim2 trim3
xmult rf vstore vss multiplier
xlim vstore vss limiter
xreg vstore vss vrail pg trim0 trim1 trim2 trim3 regulator

* wire estimates
cw_rf rf vss 10f
cw_vstore vstore vss 20f
.ends carvest
