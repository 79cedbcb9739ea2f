* MIMIX two-tone settling bench, the tones stimulus run to 30 ns
.include ../blocks/mimix.spice
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp

* 17.20 and 17.28 GHz at -40 dBm available each, 2 x 50 ohm
.param vtone = {sqrt(8*100*1e-7)/2}
Vrfp1 rfp_e1 0 sin(0 {vtone} 17.2g)
Vrfp2 rfp_e rfp_e1 sin(0 {vtone} 17.28g)
Vrfn1 rfn_e1 0 sin(0 {-vtone} 17.2g)
Vrfn2 rfn_e rfn_e1 sin(0 {-vtone} 17.28g)
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50

Xdut rfp rfn lop lon ifp ifn vcc 0 mimix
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
