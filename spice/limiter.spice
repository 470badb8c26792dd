* limiter
.subckt limiter vstore vss

* sense stack
* weak pmos diodes with their wells on their own sources, so no body effect adds up along the stack
xp1 s1 s1 vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ w/l 0.1, the limiter draws 21 nA at 2.0 V, ff, 70 C
xp2 gate gate s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate pull-down
* about 12 Mohm, so the stack reaches the trip with well under 100 nA. Two long segments only,
* because every res_xhigh_po instance costs about 0.6 s of a 400-cycle run.
xr1 gate r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1050 $ drawn as a serpentine
xr2 r1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1050

* rise feed-forward
* lifts the gate while storage climbs, so the shunt is on before storage passes the settled clamp
xff gate vstore sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against about 60 fF on gate

* trip
xa1 drive gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 um in three fingers, pulls the shunt gate down within tens of ns
xa2 drive gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3 drive gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xru vstore drive vss sky130_fd_pr__res_xhigh_po w=0.35 l=1050 $ 6 Mohm, so the trip needs a few hundred nA

* shunt
* a pmos whose gate swings rail to rail needs little width, so its gate is light for the trip to pull
xs1 vss drive vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 um in all, about 0.8 mA at 3.3 V, ss, 0 C
xs2 vss drive vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 vss drive vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 vss drive vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 vss drive vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6 vss drive vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends limiter
