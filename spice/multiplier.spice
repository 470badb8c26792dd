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
* every diode is two devices in series with both gates on the anode; in reverse the inner node
* takes the upper device's gate below its source, which cuts the depletion-mode leakage at ff and 70 C
xd2a n1 n1 s2 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.97 uA back from 1.9 V at ff, 70 C, against 3.17 uA with single w=4 diodes
xd2b s2 n1 n2 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w=8 pairs leak twice as much and give less output at ff, 70 C
xd3a n2 n2 s3 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3b s3 n2 n3 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4a n3 n3 s4 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4b s4 n3 n4 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5a n4 n4 s5 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5b s5 n4 n5 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6a n5 n5 s6 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6b s6 n5 vstore vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* series and coupling from rf
xc1 n1 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 10 mV ripple at 3.5 uA
xc3 n3 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc5 n5 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* holding to vss
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends multiplier
