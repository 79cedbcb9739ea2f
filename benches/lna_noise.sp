* MIMIX LNA noise at the transformer secondary
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp

* The output is the secondary, ahead of the quad and the IF buffer, with the LO at its zero crossing.
Vs rfp_e rfn_e dc 0 ac 1
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50
Rref rfn_e 0 1g

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.noise v(xdut.ea, xdut.eb) Vs lin 1 17.2g 17.2g

.control
set wr_singlescale
set wr_vecnames
run
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
