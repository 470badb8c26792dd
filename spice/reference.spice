* reference
.subckt reference vstore vss vref nbias

* beta multiplier core
xn1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink diode, sets I0
xn2a pg nbias src vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x unit
xn2b pg nbias src vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2c pg nbias src vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2d pg nbias src vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1a src r1a vss sky130_fd_pr__res_high_po w=0.35 l=575 $ 2.3 Mohm in all, 25 nA at tt
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=575
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=0.35 l=575
xr1d r1c vss vss sky130_fd_pr__res_high_po w=0.35 l=575

* cascoded pmos mirror
* the cascodes hold the mirror drains still, since an open pmos at l=8 moves 6 %/V and vref followed vstore
xp1 a1 pg vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gates keep the pg line fast at start-up
xp1c pg pc a1 vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short cascode, light load on pc
xp2 a2 pg vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2c nbias pc a2 vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias
xp6 pc pc vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, leaves about 0.15 V across the mirror
xn5 pc nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink

* vref branch
* the vref cascodes get their own bias, which the start-up never pulls, so the branch
* conducts only as far as nbias allows and vref cannot overshoot at start-up
xp7 pv pv vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, as xp6
xn10 pv nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
xp4a a4a pg vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x mirror, 100 nA at tt
xp4ac vref pv a4a vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4b a4b pg vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4bc vref pv a4b vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4c a4c pg vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4cc vref pv a4c vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4d a4d pg vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4dc vref pv a4d vstore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2a vref r2a vss sky130_fd_pr__res_high_po w=0.35 l=200 $ ptat drop, sets vref at 0.99 V so that pgsense fits below the trim section
xr2b r2a r2b vss sky130_fd_pr__res_high_po w=0.35 l=200
xr2c r2b r2c vss sky130_fd_pr__res_high_po w=0.35 l=200
xr2d r2c vg vss sky130_fd_pr__res_high_po w=0.35 l=200
xn3 vg vg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* kick is pulled up by a zero-vgs native device and lifted by c1 on a fast ramp, so it is high
* whenever nbias is not valid. xn7 is the only device that starts the core. it is long, and the
* four boost sinks on nbias carry the rest, so the pull on pg fades as nbias comes up instead of
* driving the core to several times I0. the switch xbs sits above the boost sinks so that, with
* kick low, boost rests at vss. a floating boost node below the sinks discharged into pg on a
* falling storage and pulled vref down by up to 8 mV at 5 mV/us
xn4 vstore kick kick vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 to 10 nA over the corners, below I0
xc1 kick vstore sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ lifts kick with a fast ramp
xn6 kick nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak release, kick holds until nbias is near its final value
xn7 pg kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up pull, long to keep it weak
xn8 pc kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0 boost nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x unit, only while kick is high
xb1 boost nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 boost nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 boost nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs pg kick boost vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch above the sinks

.ends reference
