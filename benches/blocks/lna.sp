* LNA block bench: gain into the secondary loaded by the quad, input match, noise and reverse transfer
.include ../../blocks/mimix.spice
.include ../common/modes.sp
.include ../common/supply.sp
.include ../common/decoupling.sp
.include ../common/rf_pins.sp

* unit differential EMF behind 2 x 50 ohm
Vs rfp_e rfn_e dc 0 ac 1
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50
Rref rfn_e 0 1g

* LO static at its zero crossing, inputs in their own 50 ohm
Rlop lop 0 50
Rlon lon 0 50

* The LNA with its coils and transformer, the quad on the secondary. The core keeps its tank coil,
* LO buffer and bias, which set the quad's operating point. The IF buffer loads only the tank, so
* it is left out.
Xfront rfp rfn ea eb ct vb vcc 0 mimix_front
Xcore ea eb ct iftp iftn lip lin iref irefct vcc 0 mimix_core
XLif iftp iftn vcc 0 mimix_coil_ct lside=2.3n k=0.4 q=10 f0=3.44g cp=20f ; the IF coil as in mimix_back
Xlo lop lon lip lin vlocm vcc 0 mimix_lo_buffer
Xbias vb iref irefct irefif vlocm enbl hlin vcc 0 mimix_bias

* reverse drive into the secondary, off until the reverse runs
Idd eb ea dc 0 ac 0
Icp 0 ea dc 0 ac 0
Icn 0 eb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* noise at the image and at RF
* The summary of one point keeps each device's share, so the reader can take out the source
* resistors' own noise at whatever temperature the corner runs.
noise v(ea, eb) vs lin 2 10.32g 17.2g 1
setplot noise1
wrdata lna_noise.dat inoise_spectrum onoise_spectrum onoise_rsp onoise_rsn

* forward gain and match, 40 MHz steps
* The save list is set only now because .noise writes no vectors under one.
save v(rfp_src) v(rfn_src) v(ea) v(eb) l.xfront.xt.ls1#branch l.xfront.xt.ls2#branch
ac lin 451 8g 26g
* Ls1 carries the current from EA into the winding and Ls2 the current out of it at EB, so their
* mean is half the difference of the currents into EA and EB.
let gm = (l.xfront.xt.ls1#branch + l.xfront.xt.ls2#branch)/2
let s11 = 2*v(rfp_src, rfn_src) - 1
wrdata lna_ac.dat gm s11

* reverse transfer at the LO, differential then common mode
alter @vs[acmag] = 0
alter @idd[acmag] = 1
ac lin 1 13.76g 13.76g
let reverse_dd = v(rfp_src, rfn_src)/v(ea, eb)
set differential = $curplot
alter @idd[acmag] = 0
alter @icp[acmag] = 0.5
alter @icn[acmag] = 0.5
ac lin 1 13.76g 13.76g
let reverse_dd = {$differential}.reverse_dd
let reverse_cc = (v(rfp_src) + v(rfn_src))/(v(ea) + v(eb))
wrdata lna_reverse.dat reverse_dd reverse_cc
.endc
.end
