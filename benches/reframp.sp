carvest reference start-up on a slow supply ramp
.param vdd=2.0
.include spice/regulator.spice
.include spice/reference.spice
.include spice/amplifier.spice
.include spice/follower.spice
.include spice/divider.spice
.include spice/comparator.spice
.include benches/loads.spice

* the same regulator on a 1 us ramp and on a 1 ms ramp
vfast fastsupply 0 pwl(0 0 1u {vdd})
rfast fastsupply fast 10k
xfaststore fast 0 storage20p
xfast fast 0 fastrail fastpg trim0 trim1 trim2 trim3 regulator
xfastload fastrail 0 load5p

vslow slowsupply 0 pwl(0 0 1m {vdd})
rslow slowsupply slow 10k
xslowstore slow 0 storage20p
xslow slow 0 slowrail slowpg trim0 trim1 trim2 trim3 regulator
xslowload slowrail 0 load5p

* the reference alone, for its own current
vref refsupply 0 pwl(0 0 1u {vdd})
xref refsupply 0 refout refbias reference
cw_refout refout 0 20f
cw_refbias refbias 0 60f

rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k

.control
set num_threads=1
save v(xfast.vref) v(xslow.vref) i(vref)
tran 200n 1.1m 0 500n uic
set wr_vecnames
set wr_singlescale
wrdata reframp.txt v(xfast.vref) v(xslow.vref) i(vref)
.endc
.end
