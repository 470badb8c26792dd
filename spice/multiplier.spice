* multiplier
.subckt multiplier rf vstore vss

* clamp
* rf reaches n1 only through xc1, so the clamp holds every n+ junction near vss
* each clamp unit is two native devices in series with their gates on vss, a 1.8 um channel
* that the model's 0.9 um limit cannot give in one device; its reverse leakage is far lower per
* forward current, and that leakage sets the load at ff and 70 C
xd1a0 vss vss m0 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.55 as=1.5 pd=10.31 ps=10.3 $ 8 units of 10 um, -0.40 V at the +3 dBm peak
xd1b0 m0 vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.5 as=1.55 pd=10.3 ps=10.31
xd1a1 vss vss m1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.55 as=1.5 pd=10.31 ps=10.3
xd1b1 m1 vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.5 as=1.55 pd=10.3 ps=10.31
xd1a2 vss vss m2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.55 as=1.5 pd=10.31 ps=10.3
xd1b2 m2 vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.5 as=1.55 pd=10.3 ps=10.31
xd1a3 vss vss m3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.55 as=1.5 pd=10.31 ps=10.3
xd1b3 m3 vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.5 as=1.55 pd=10.3 ps=10.31
xd1a4 vss vss m4 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.55 as=1.5 pd=10.31 ps=10.3
xd1b4 m4 vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.5 as=1.55 pd=10.3 ps=10.31
xd1a5 vss vss m5 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.55 as=1.5 pd=10.31 ps=10.3
xd1b5 m5 vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.5 as=1.55 pd=10.3 ps=10.31
xd1a6 vss vss m6 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.55 as=1.5 pd=10.31 ps=10.3
xd1b6 m6 vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.5 as=1.55 pd=10.3 ps=10.31
xd1a7 vss vss m7 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.55 as=1.5 pd=10.31 ps=10.3
xd1b7 m7 vss n1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=1.5 as=1.55 pd=10.3 ps=10.31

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
