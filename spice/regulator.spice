* regulator
.subckt regulator vstore vss vrail pg trim0 trim1 trim2 trim3
xref vstore vss vref nbias reference
xamp vstore vss vref fb gate nbias amplifier
xfol vstore vrail gate nbias vss follower
xdiv vrail vss fb pgsense trim0 trim1 trim2 trim3 divider
xcmp vstore vrail vss pgsense vref nbias pg comparator

* wire estimates
cw_vref vref vss 5f
cw_nbias nbias vss 8f
cw_gate gate vss 5f
cw_fb fb vss 3f
cw_pgsense pgsense vss 3f
cw_vrail vrail vss 10f
.ends regulator
