* MIMIX conversion gain against RF frequency
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp

* One tone at -40 dBm available, 2 x 50 ohm. Keep rf_mhz on the 80 MHz grid, so that the
* 12.5 ns window holds whole cycles of the IF wherever it lands.
.param rf_mhz = 17200
.param vtone = {sqrt(8*100*1e-7)/2}
Vrfp rfp_e 0 sin(0 {vtone} {rf_mhz*1e6})
Vrfn rfn_e 0 sin(0 {-vtone} {rf_mhz*1e6})
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.tran 1p 17.5n 0 1p
.save v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames
run
linearize v(ifp) v(ifn)
wrdata gain_frequency.dat v(ifp) v(ifn)
.endc
.end
