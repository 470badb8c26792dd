* test input written in the form of an extracted netlist: device names X0.., inner nets a_x_y#, a continuation line

.subckt multiplier rf vstore vss
X0 a_482_800# rf rf vss sky130_fd_pr__nfet_03v3_nvt ad=0.6 pd=4.3 as=1.24 ps=8.62 w=4 l=0.9
X1 n1 rf a_482_800# vss sky130_fd_pr__nfet_03v3_nvt ad=1.24 pd=8.62 as=0.6 ps=4.3 w=4 l=0.9
X2 a_9200_1400# n1 n1 vss sky130_fd_pr__nfet_03v3_nvt ad=0.6 pd=4.3 as=1.24 ps=8.62 w=4 l=0.9
X3 n2 n1 a_9200_1400# vss sky130_fd_pr__nfet_03v3_nvt ad=1.24 pd=8.62 as=0.6 ps=4.3
+ w=4 l=0.9
X4 vstore n2 a_14304_1400# vss sky130_fd_pr__nfet_03v3_nvt ad=1.24 pd=8.62 as=0.6 ps=4.3 w=4 l=0.9
X5 a_14304_1400# n2 n2 vss sky130_fd_pr__nfet_03v3_nvt ad=0.6 pd=4.3 as=1.24 ps=8.62 w=4 l=0.9
X6 rf rf a_20000_800# vss sky130_fd_pr__nfet_03v3_nvt ad=1.24 pd=8.62 as=0.6 ps=4.3 w=4 l=0.9
X7 a_20000_800# rf n1 vss sky130_fd_pr__nfet_03v3_nvt ad=0.6 pd=4.3 as=1.24 ps=8.62 w=4 l=0.9
X8 n1 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X9 n2 rf sky130_fd_pr__cap_mim_m3_1 l=16 w=16
C0 rf vss 12.41f
C1 n1 vss 3.62f
C2 rf n2 0.83f
.ends
