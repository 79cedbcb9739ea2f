* MIMIX two-tone IM3 bench, power per tone set by pin_dbm
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp
.include common/two_tones.sp

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.tran 1p 17.5n 0 1p
.save v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames
run
linearize v(ifp) v(ifn)
wrdata tones.dat v(ifp) v(ifn)
.endc
.end
