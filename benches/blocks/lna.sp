* LNA block bench: gain into the secondary, input match, noise and reverse transfer
.include ../../blocks/mimix.spice
.include ../common/supply.sp
.include ../common/rf_pins.sp

* unit differential EMF behind 2 x 50 ohm
Vs rfp_e rfn_e dc 0 ac 1
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50
Rref rfn_e 0 1g

* LO static at its zero crossing, inputs in their own 50 ohm
Rlop lop 0 50
Rlon lon 0 50

Xdut rfp rfn lop lon ifp ifn vcc 0 mimix
Rload ifp ifn 100

* reverse drive into the secondary, off until the reverse runs
Idd xdut.eb xdut.ea dc 0 ac 0
Icp 0 xdut.ea dc 0 ac 0
Icn 0 xdut.eb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* noise at the image and at RF
* The summary of one point keeps each device's share, so the reader can take out the source
* resistors' own noise at whatever temperature the corner runs.
noise v(xdut.ea, xdut.eb) vs lin 2 10.32g 17.2g 1
setplot noise1
wrdata lna_noise.dat inoise_spectrum onoise_spectrum onoise_rsp onoise_rsn

* forward gain and match, 40 MHz steps
* The save list is set only now because .noise writes no vectors under one.
save v(rfp_src) v(rfn_src) v(xdut.ea) v(xdut.eb) l.xdut.xfront.xt.ls1#branch l.xdut.xfront.xt.ls2#branch
ac lin 451 8g 26g
* Ls1 carries the current from EA into the winding and Ls2 the current out of it at EB, so their
* mean is half the difference of the currents into EA and EB.
let gm = (l.xdut.xfront.xt.ls1#branch + l.xdut.xfront.xt.ls2#branch)/2
let s11 = 2*v(rfp_src, rfn_src) - 1
wrdata lna_ac.dat gm s11

* reverse transfer at the LO, differential then common mode
alter @vs[acmag] = 0
alter @idd[acmag] = 1
ac lin 1 13.76g 13.76g
let reverse_dd = v(rfp_src, rfn_src)/v(xdut.ea, xdut.eb)
set differential = $curplot
alter @idd[acmag] = 0
alter @icp[acmag] = 0.5
alter @icn[acmag] = 0.5
ac lin 1 13.76g 13.76g
let reverse_dd = {$differential}.reverse_dd
let reverse_cc = (v(rfp_src) + v(rfn_src))/(v(xdut.ea) + v(xdut.eb))
wrdata lna_reverse.dat reverse_dd reverse_cc
.endc
.end
