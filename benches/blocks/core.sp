* Mixer core block bench: RF current into the secondary, LO running, IF buffer and 100 ohm load
.include ../../blocks/mimix.spice
.include ../common/modes.sp
.include ../common/supply.sp
.include ../common/decoupling.sp
.include ../common/lo.sp
.include ../common/back_drive.sp

* 0.25 mA peak gives about the secondary current of a -40 dBm tone into the LNA.
.param irf = 0.25m

.save l.xt.ls1#branch l.xt.ls2#branch v(xback.iftp) v(xback.iftn) v(ifp) v(ifn)
+ v(xback.xcore.loqp) v(xback.xcore.loqn)

.control
set wr_singlescale
set wr_vecnames

* The step is 2 ps: the one-tone levels of the whole front end read their stage gains on the same
* step, and 1 ps moved them by 0.04 dB at most at tt.
tran 2p 17.5n 0 2p
let pair_a = l.xt.ls1#branch
let pair_b = -l.xt.ls2#branch
linearize pair_a pair_b v(xback.iftp) v(xback.iftn) v(ifp) v(ifn) v(xback.xcore.loqp) v(xback.xcore.loqn)
wrdata core.dat pair_a pair_b v(xback.iftp) v(xback.iftn) v(ifp) v(ifn) v(xback.xcore.loqp) v(xback.xcore.loqn)
.endc
.end
