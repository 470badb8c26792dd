* divider
.subckt divider vrail vss fb pgsense trim0 trim1 trim2 trim3
.param unit=10.9

* trim string
xrt8 vrail t8 vss sky130_fd_pr__res_xhigh_po w=0.35 l={8*unit} $ 8 units
xrt4 t8 t4 vss sky130_fd_pr__res_xhigh_po w=0.35 l={4*unit} $ 4 units
xrt2 t4 t2 vss sky130_fd_pr__res_xhigh_po w=0.35 l={2*unit} $ 2 units
xrt1 t2 t1 vss sky130_fd_pr__res_xhigh_po w=0.35 l={1*unit} $ 1 unit

* fixed string
* counts are for vref = 0.99 V at tt, so fb sits at 0.825 of the rail at code 0 and
* pgsense at 1.104 times fb, the ratio that places the trips at 92% and 87%
xrtop t1 pgsense vss sky130_fd_pr__res_xhigh_po w=0.35 l={0.92*unit} $ 0.92 units
xrmid pgsense fb vss sky130_fd_pr__res_xhigh_po w=0.35 l={8.58*unit} $ 8.58 units
xrbot fb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={82.5*unit} $ 82.5 units

* trim switches
* a switch across a shorter segment is wider, since its on-resistance is a larger share of it
xs8 t8 sign vrail vrail sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs4 t4 trim2 t8 vrail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 t2 trim1 t4 vrail sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1 t1 trim0 t2 vrail sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58

* sign to offset binary
xip sign trim3 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin sign trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cw_fb fb vss 2f
cw_pgsense pgsense vss 2f
cw_sign sign vss 2f
.ends divider
