* amplifier
.subckt amplifier vstore vss inp inn out nbias

* input pair
xia d1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, low offset
xib m inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt0 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x unit, 50 nA tail
xt1 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load
xma d1 m vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gates keep the d1 pole high
xmb m m vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
xo0 out d1 vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x load device, no systematic offset
xo1 out d1 vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2 out d1 vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo3 out d1 vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0 out nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x unit, 100 nA
xs1 out nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 out nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 out nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller compensation
* rz is well above 1/gm of the output stage, so its zero sits in the left half plane near
* the no-load rail pole and buys back the phase that pole takes at the crossing
xcc d1 cz sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, crossing near 100 kHz
xrz cz out vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 Mohm

* slew aid
* a 4x copy of the inn-side current fights one unit sink, so aid stays at vstore and the
* aid device is off unless inn sits about 70 mV or more below inp
xd0 aid m vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1 aid m vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 aid m vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 aid m vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds aid nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
xap out aid vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so the aid alone cannot overshoot the rail

* fast pull-down
* a 2x copy of the inn-side current fights four unit sinks, so dump rises only when inn sits
* well above inp, as when a vstore step drags the gate up through the output stage
xu0 dump m vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1 dump m vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk0 dump nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x unit
xk1 dump nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 dump nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3 dump nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn out dump vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate hold
* hold sits near vstore until the unit sink outruns the native pull-up, which happens only
* once nbias is close to its final value
xh1 vstore hold hold vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ zero-vgs pull-up, nA
xh2 hold nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
xch hold vstore sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ lifts hold with a fast ramp
xh3 out hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_d1 d1 vss 3f
cw_m m vss 3f
cw_tail tail vss 2f
cw_aid aid vss 2f
cw_hold hold vss 2f
cw_dump dump vss 2f
cw_out out vss 5f
.ends amplifier
