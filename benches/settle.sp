* MIMIX two-tone settling bench, the tones stimulus run to 30 ns
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp
.include common/two_tones.sp

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.tran 1p 30n 0 1p
.save v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames
run
linearize v(ifp) v(ifn)
wrdata settle.dat v(ifp) v(ifn)
.endc
.end
