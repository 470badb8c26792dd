* follower
.subckt follower vstore vrail gate nbias vss

* pass device
xpa vstore gate vrail vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 4x w=50, vgs 0.30 V at ss and 0 C with 1.6 V of storage and 2 uA drawn
xpb vstore gate vrail vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpc vstore gate vrail vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpd vstore gate vrail vss sky130_fd_pr__nfet_05v0_nvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* bleed
xba vrail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x unit, 100 nA
xbb vrail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc vrail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd vrail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends follower
