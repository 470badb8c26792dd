carvest quiescent current of the regulator
.param vdd=2.0
.include spice/regulator.spice
.include spice/reference.spice
.include spice/amplifier.spice
.include spice/follower.spice
.include spice/divider.spice
.include spice/comparator.spice
.include benches/loads.spice

* storage ramped from the source
vsup supply 0 pwl(0 0 1u {vdd})
rsup supply vstore 10k
xstore vstore 0 storage20p

* regulator with its rail capacitor only, trim code 0
xreg vstore 0 vrail pg trim0 trim1 trim2 trim3 regulator
xload vrail 0 load5p
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k

.control
set num_threads=1
save v(vrail) v(xreg.vref) i(vsup)
tran 100n 150u 0 500n
set wr_vecnames
set wr_singlescale
wrdata quiescent.txt v(vrail) v(xreg.vref) i(vsup)
.endc
.end
