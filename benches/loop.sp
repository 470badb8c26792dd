carvest regulator loop gain, voltage and current injection at fb
.param vdd=2.0 iload=0
.param rload={iload > 0 ? 1.2/iload : 1e12}
.include spice/reference.spice
.include spice/amplifier.spice
.include spice/follower.spice
.include spice/divider.spice
.include spice/comparator.spice
.include benches/loads.spice

vsup vstore 0 dc {vdd}
xstore vstore 0 storage20p

* the regulator's own wiring, broken between the divider tap fb and the amplifier input
* at node brk: vdrive meters the current into the amplifier side, vreturn injects in series
* for the voltage ratio and meters the current into the divider side for the current ratio
xref vstore 0 vref nbias reference
xamp vstore 0 vref inn gate nbias amplifier
vdrive brk inn dc 0
vreturn brk fb dc 0 ac 1
iinject 0 brk dc 0 ac 0
xfol vstore vrail gate nbias 0 follower
xdiv vrail 0 fb pgsense trim0 trim1 trim2 trim3 divider
xcmp vstore vrail 0 pgsense vref nbias pg comparator
cw_vref vref 0 5f
cw_nbias nbias 0 8f
cw_gate gate 0 5f
cw_fb fb 0 3f
cw_pgsense pgsense 0 3f
cw_vrail vrail 0 10f

rload vrail 0 {rload}
xload vrail 0 load5p
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k


.control
set num_threads=1

* the divider's res_xhigh_po allows false operating points with fb at kilovolts, which gmin
* and source stepping can find, so the operating point comes from a 200 us transient start-up
optran 0 0 0 0.1u 200u 0
op
print v(fb) v(inn) v(vrail)

* voltage injection: tv = -v(fb)/v(inn)
ac dec 20 100 1g
let tv = -v(fb)/v(inn)

* current injection: ti = i(into fb side)/i(into amplifier side)
alter @vreturn[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 100 1g
let ti = i(vreturn)/i(vdrive)
let tv_real = real(ac1.tv)
let tv_imag = imag(ac1.tv)
let ti_real = real(ti)
let ti_imag = imag(ti)
set wr_vecnames
set wr_singlescale
wrdata loop.txt tv_real tv_imag ti_real ti_imag
.endc
.end
