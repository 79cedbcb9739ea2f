* MIMIX mode changes: power-down, wake-up and high linearity
.include ../blocks/mimix.spice
.include common/supply.sp
.include common/rf_pins.sp

* LO and RF off, their source resistances kept
Rsp rfp_src 0 50
Rsn rfn_src 0 50
Rlop lop 0 50
Rlon lon 0 50

* mode pins through 1 kohm, 100 ps edges
* ENBL rises at 1 us and falls at 7 us, HLIN is high from 3 to 5 us
Venbl enbl_src 0 pwl(0 0 1u 0 1.0001u {vdd} 7u {vdd} 7.0001u 0)
Renbl enbl_src enbl 1k
Vhlin hlin_src 0 pwl(0 0 3u 0 3.0001u {vdd} 5u {vdd} 5.0001u 0)
Rhlin hlin_src hlin 1k

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.tran 1n 8.2u 0 1n
.save i(vvcc)

.control
set wr_singlescale
set wr_vecnames
run
wrdata modes.dat i(vvcc)
.endc
.end
