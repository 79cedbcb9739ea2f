* MIMIX whole front end, two tones at 17.20 and 17.28 GHz, -40 dBm each
.include ../../blocks/mimix.spice
.include ../common/modes.sp
.include ../common/supply.sp
.include ../common/lo.sp
.include ../common/rf_pins.sp
.include ../common/two_tones.sp

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

* The same run as the tones bench, so its gain and IIP3 come out the same. It also gives each
* stage's small-signal level for the compression fits and the LO residue at the quad emitters.
.tran 1p 17.5n 0 1p
.save v(rfp_e) v(rfn_e) v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn)
+ l.xdut.xfront.xt.ls1#branch l.xdut.xfront.xt.ls2#branch v(xdut.ea) v(xdut.eb)

.control
set wr_singlescale
set wr_vecnames
run
let pair_a = l.xdut.xfront.xt.ls1#branch
let pair_b = -l.xdut.xfront.xt.ls2#branch
linearize v(rfp_e) v(rfn_e) v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn) pair_a pair_b v(xdut.ea) v(xdut.eb)
wrdata front_end.dat v(rfp_e) v(rfn_e) v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn) pair_a pair_b v(xdut.ea) v(xdut.eb)
.endc
.end
