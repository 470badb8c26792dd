carvest start-up and brown-out of the regulator
.param vdd=2.0 iload=0
.param rload={iload > 0 ? 1.2/iload : 1e12}
.include spice/regulator.spice
.include spice/reference.spice
.include spice/amplifier.spice
.include spice/follower.spice
.include spice/divider.spice
.include spice/comparator.spice
.include benches/loads.spice

* 0 to 1.8 V in 1 us through 10 kohm, held, a slow fall for the brown-out, then a slow
* rise that shows the rising trip without the comparator's delay
vramp supply 0 pwl(0 0 1u 1.8 80u 1.8 280u 0.8 300u 0.8 500u 1.8 540u 1.8)
rsup supply vstore 10k
xstore vstore 0 storage20p

xreg vstore 0 vrail pg trim0 trim1 trim2 trim3 regulator
rload vrail 0 {rload}
xload vrail 0 load5p
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k

.control
set num_threads=1
save v(vstore) v(vrail) v(pg)
tran 20n 540u 0 100n uic
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(vstore) v(vrail) v(pg)
.endc
.end
