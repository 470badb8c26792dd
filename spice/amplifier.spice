* amplifier
.subckt amplifier vstore vss inp inn out nbias

* reference filter
* a fast storage edge lifts the reference's nbias by about 35 mV and its currents with it, and
* vref jumps by about 150 mV at tt for a few microseconds. the amplifier follows a filtered copy, and
* the comparator keeps the raw vref so that power-good still waits for the rail at start-up
xrf inp vf vss sky130_fd_pr__res_high_po w=0.35 l=3000 $ about 3 Mohm
xcf vf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, 3 us

* input pair
xia d1 vf tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, low offset
xib m inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt0 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x unit, 50 nA tail
xt1 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load
xma d1 m vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, since d1 stays put while m follows vstore
xmb m m vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
* an nmos common source against a mirrored pull-up, so the current that lifts the pass gate is
* set by nbias and not by vstore
xo out d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x unit current, keeps d1 well above tail at ff

* gate pull-up
xl0 out pb vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x bias diode, 100 nA, above the tail so d1 stays live while slewing
xl1 out pb vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 out pb vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 out pb vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb pb pb vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlk pb nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink

* d1 floor
* in dropout the first stage pulls d1 down until xcl, a copy of xr2, holds it near the gate
* voltage of a unit sink, 40 to 50 mV below its working point in the start-up runs. a higher
* floor leaks into d1 in regulation and costs offset and gain
xl4 vc pb vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 nA
xr2 vc vc r vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit diode, r near nbias
xcl vstore vc d1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xr2

* storage edge
* the pass device's drain overlap and the pull-up kick the gate up on a rising vstore. xff lifts
* d1 with vstore so that xo answers at once, and xcg soaks up what is left
xff d1 vstore sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF, a larger one undershoots after the step at tt
xcg out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.25 pF, larger costs phase margin at ff

* miller compensation
* rz is well above 1/gm of the output stage, so its zero sits in the left half plane near
* the no-load rail pole and buys back the phase that pole takes at the crossing
xcc d1 cz sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, crossing near 100 kHz
xrz cz out vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 Mohm

* fast pull-down
* the mirrored pair is skewed, so dump rises only once fb is about 75 mV above vref
xea vstore vf sd vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xeb dv inn sd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xes0 sd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x unit
xes1 sd nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xev dv dv vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu0 dump dv vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk0 dump nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink, trips at half the tail
xdn out dump vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slew aid
* skewed against the fast pull-down, and xad takes the first half of the tail, so the xau
* mirror lifts the gate only while fb is about 75 mV below vref. it copies the tail, so it cannot
* follow vstore. the copies repeat the diode's size, since a wider 5 V pfet carries far less
* than its width ratio
xsa vstore inn sa vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb ab vf sa vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst0 sa nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x unit
xst1 sa nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xad ab pb vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, half the tail
xab ab ab vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xau0 out ab vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units of the diode, up to 200 nA
xau1 out ab vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xau2 out ab vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xau3 out ab vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xau4 out ab vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xau5 out ab vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xau6 out ab vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xau7 out ab vstore vstore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate hold
* hold sits near vstore until the unit sink outruns the native pull-up, which happens only
* once nbias is close to its final value. the pull-up is off while nbias is invalid, so xh3
* holds the gate at vss without a fight
xh1 vstore hold hold vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ zero-vgs pull-up, nA
xh2 hold nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
xch hold vstore sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ lifts hold with a fast ramp, small so hold falls soon after nbias
xh3 out hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends amplifier
