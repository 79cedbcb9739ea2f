* MIMIX differential input match, bond wires included
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp

* Unit differential EMF behind 2 x 50 ohm. The LO sits at its zero crossing, where each quad
* emitter node sees the same impedance as in either switched state.
Vs rfp_e rfn_e dc 0 ac 1
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50
Rref rfn_e 0 1g

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.ac lin 36 17.0g 17.35g
.save v(rfp_src) v(rfn_src)

.control
run
let s11 = 2*v(rfp_src, rfn_src) - 1
let s11_db = db(s11)
meas ac s11_max_db max s11_db from=17.0g to=17.35g
.endc
.end
