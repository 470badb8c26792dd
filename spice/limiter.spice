* limiter
.subckt limiter vstore vss

* sense stack
* weak pmos diodes with their wells on their own sources, so no body effect adds up along the stack
xp1 s1 s1 vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ w/l 0.1, 21 nA at 2.0 V, ff, 70 C
xp2 gate gate s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate pull-down
* about 12 Mohm, so the stack turns the shunt on with well under 100 nA. Two long segments only,
* because every res_xhigh_po instance costs about 0.6 s of a 400-cycle run.
xr1 gate r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1050 $ drawn as a serpentine
xr2 r1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1050

* shunt
xs1 vstore gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 60 um in all, 15 uA at 3.19 V, ss, 0 C
xs2 vstore gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xs3 vstore gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xs4 vstore gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* wire estimates
cw_gate gate vss 3f
cw_s1 s1 vss 2f
.ends limiter
