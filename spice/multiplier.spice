* multiplier
.subckt multiplier rf vstore vss

* diode chain
* l=0.9 is the longest bin of the native device, since at l=0.5 its threshold sits near -0.2 V and the reverse leakage swamps the load
xd1 rf rf n1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.5 uA mean at under 0.1 V forward
xd2 n1 n1 n2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 n2 n2 n3 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 n3 n3 n4 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5 n4 n4 vstore vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling to rf
xc2 n2 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 10 mV ripple at 3.5 uA
xc4 n4 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* holding to vss
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire estimates
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f
cw_n3 n3 vss 2f
cw_n4 n4 vss 2f
.ends multiplier
