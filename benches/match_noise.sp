* MIMIX input match and LNA noise, 15 to 19.5 GHz
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp

* Unit differential EMF behind 2 x 50 ohm, with the LO at its zero crossing. The noise output is
* the secondary, ahead of the quad and the IF buffer.
Vs rfp_e rfn_e dc 0 ac 1
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50
Rref rfn_e 0 1g

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

* 50 MHz steps land on 17.0, 17.2 and 17.35 GHz
.control
set wr_singlescale
set wr_vecnames
ac lin 91 15g 19.5g
let s11 = 2*v(rfp_src, rfn_src) - 1
wrdata match.dat s11
noise v(xdut.ea, xdut.eb) vs lin 91 15g 19.5g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
