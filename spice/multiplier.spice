* multiplier
.subckt multiplier rf vstore vss

* diode chain
* every diode is two devices in series with both gates on the anode; in reverse the inner node
* takes the upper device's gate below its source, which cuts the depletion-mode leakage at ff and 70 C
* xd1a's drain is the only n+ junction on rf, forward biased on every negative half cycle
xd1a rf rf s1 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ peak detector into the held n1
xd1b s1 rf n1 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2a n1 n1 s2 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 uA back from 1.9 V at ff, 70 C, a third of a single w=4 diode
xd2b s2 n1 n2 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w=8 pairs leak twice as much and give less output at ff, 70 C
xd3a n2 n2 s3 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3b s3 n2 n3 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4a n3 n3 s4 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4b s4 n3 n4 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5a n4 n4 s5 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5b s5 n4 n5 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6a n5 n5 s6 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6b s6 n5 n6 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd7a n6 n6 s7 vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n = 7 for the -14 dBm stretch, see make fit
xd7b s7 n6 vstore vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* holding to vss
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 10 mV ripple at 3.5 uA
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* coupling from rf
xc2 n2 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc4 n4 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc6 n6 rf sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends multiplier
