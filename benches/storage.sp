carvest regulator through storage steps
.param vdd=2.0 iload=0
.param rload={iload > 0 ? 1.2/iload : 1e12}
.include spice/regulator.spice
.include spice/reference.spice
.include spice/amplifier.spice
.include spice/follower.spice
.include spice/divider.spice
.include spice/comparator.spice
.include benches/loads.spice

* every source drives its 20 pF storage through 10 kohm, and each case has its own regulator.
* the trim pins are tied low here (code 0); benches/storage.py ties them for the corner's code
* rise: settled at 1.6 V, then to 3.3 V with a 1 us edge
vrise risesupply 0 pwl(0 0 1u 1.6 100u 1.6 101u 3.3)
rrise risesupply rise 10k
xrisestore rise 0 storage20p
xrise rise 0 riserail risepg risetrim0 risetrim1 risetrim2 risetrim3 regulator
rriseload riserail 0 {rload}
xriseload riserail 0 load5p
rrisetrim0 risetrim0 0 10k
rrisetrim1 risetrim1 0 10k
rrisetrim2 risetrim2 0 10k
rrisetrim3 risetrim3 0 10k

* dropout: settled at 1.3 V with the rail below its target, then to 3.3 V with a 1 us edge
vdrop dropsupply 0 pwl(0 0 1u 1.3 100u 1.3 101u 3.3)
rdrop dropsupply drop 10k
xdropstore drop 0 storage20p
xdrop drop 0 droprail droppg droptrim0 droptrim1 droptrim2 droptrim3 regulator
rdropload droprail 0 {rload}
xdropload droprail 0 load5p
rdroptrim0 droptrim0 0 10k
rdroptrim1 droptrim1 0 10k
rdroptrim2 droptrim2 0 10k
rdroptrim3 droptrim3 0 10k

* fall: settled at 3.3 V, then down to 1.6 V at 0.15 V/us, as in a carrier gap
vfall fallsupply 0 pwl(0 0 1u 3.3 100u 3.3 111.333u 1.6)
rfall fallsupply fall 10k
xfallstore fall 0 storage20p
xfall fall 0 fallrail fallpg falltrim0 falltrim1 falltrim2 falltrim3 regulator
rfallload fallrail 0 {rload}
xfallload fallrail 0 load5p
rfalltrim0 falltrim0 0 10k
rfalltrim1 falltrim1 0 10k
rfalltrim2 falltrim2 0 10k
rfalltrim3 falltrim3 0 10k

* start-up: 0 to 3.3 V in 1 us
vstart startsupply 0 pwl(0 0 1u 3.3)
rstart startsupply start 10k
xstartstore start 0 storage20p
xstart start 0 startrail startpg starttrim0 starttrim1 starttrim2 starttrim3 regulator
rstartload startrail 0 {rload}
xstartload startrail 0 load5p
rstarttrim0 starttrim0 0 10k
rstarttrim1 starttrim1 0 10k
rstarttrim2 starttrim2 0 10k
rstarttrim3 starttrim3 0 10k

.control
set num_threads=1
save v(rise) v(riserail) v(risepg) v(drop) v(droprail) v(droppg) v(fall) v(fallrail) v(fallpg) v(start) v(startrail) v(startpg)
tran 20n 200u 0 50n uic
set wr_vecnames
set wr_singlescale
wrdata storage.txt v(rise) v(riserail) v(risepg) v(drop) v(droprail) v(droppg) v(fall) v(fallrail) v(fallpg) v(start) v(startrail) v(startpg)
.endc
.end
