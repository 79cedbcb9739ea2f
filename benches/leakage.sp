* MIMIX LO leakage to the RF pins
.include ../blocks/mimix.spice
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp

* RF sources at zero, their 50 ohm kept
Rsp rfp_src 0 50
Rsn rfn_src 0 50

Xdut rfp rfn lop lon ifp ifn vcc 0 mimix
Rload ifp ifn 100

.tran 1p 17.5n 0 1p
.save v(rfp_src) v(rfn_src)

.control
set wr_singlescale
set wr_vecnames
run
linearize v(rfp_src) v(rfn_src)
wrdata leakage.dat v(rfp_src) v(rfn_src)
.endc
.end
