* MIMIX start-up from a 10 us supply ramp
.include ../blocks/mimix.spice
.include common/rf_pins.sp

* LO and RF off, their source resistances kept
Rsp rfp_src 0 50
Rsn rfn_src 0 50
Rlop lop 0 50
Rlon lon 0 50

Vvcc vsup 0 pwl(0 0 10u {vdd})
Xbwv vsup vcc mimix_bondwire
Xpadv vcc 0 mimix_pad

* ENBL tied to the ramping supply, HLIN low, each through 1 kohm
Renbl vsup enbl 1k
Rhlin hlin 0 1k

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

* 5 ns step: against 1 ns the supply current read the same to seven digits at tt and ss_cold, for
* a fifth of the CPU
.tran 5n 30u 0 5n uic
.save i(vvcc)

.control
run
meas tran supply_a avg i(vvcc) from=25u to=30u
let supply_ma = -supply_a*1000
print supply_ma
.endc
.end
