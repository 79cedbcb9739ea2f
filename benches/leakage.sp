* MIMIX LO leakage to the RF pins
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp

* RF sources at zero, their 50 ohm kept
Rsp rfp_src 0 50
Rsn rfn_src 0 50

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

* 2 ps step: against 1 ps at tt the worst of three mismatch samples (-70.8 dBm) moved by 0.001 dB and
* the deepest (-98.4 dBm) by 0.34 dB, for about 0.65 times the CPU
.tran 2p 17.5n 0 2p
.save v(rfp_src) v(rfn_src)

.control
set wr_singlescale
set wr_vecnames
run
linearize v(rfp_src) v(rfn_src)
wrdata leakage.dat v(rfp_src) v(rfn_src)
.endc
.end
