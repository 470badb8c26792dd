* multiplier
.subckt multiplier rf vstore vss

* clamp
* rf reaches n1 only through xc1, so the clamp holds every n+ junction near vss
* l=0.9 is the longest length of the native device, since its reverse leakage sets the load at ff and 70 C
xd1a vss vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um in four, -0.45 V at the +3 dBm peak
xd1b vss vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd1c vss vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd1d vss vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58

* diode chain
xd2 n1 n1 n2 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.5 uA at 0.1 V forward; w=4 gains more on Vd than it loses to leakage at ff, 70 C
xd3 n2 n2 n3 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 n3 n3 vstore vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* series and coupling from rf
xc1 n1 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 10 mV ripple at 3.5 uA
xc3 n3 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* holding to vss
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends multiplier
