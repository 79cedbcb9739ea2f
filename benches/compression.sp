* MIMIX single-tone compression at -40 and -19 dBm
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp

* 17.20 GHz at pin_dbm available, 2 x 50 ohm
* The 2 ps step of the gain bench serves, since only the gain is read.
.param pin_dbm = -40
.param vtone = {sqrt(8*100*1e-3*pwr(10, pin_dbm/10))/2}
Vrfp rfp_e 0 sin(0 {vtone} 17.2g)
Vrfn rfn_e 0 sin(0 {-vtone} 17.2g)
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.tran 2p 17.5n 0 2p
.save v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames
run
linearize v(ifp) v(ifn)
wrdata small.dat v(ifp) v(ifn)

alterparam pin_dbm = -19
reset
run
linearize v(ifp) v(ifn)
wrdata large.dat v(ifp) v(ifn)
.endc
.end
