* IF buffer block bench: gain from the IF tank to the 100 ohm load, AC, LO static at its zero crossing
.include ../../blocks/mimix.spice
.include ../common/modes.sp
.include ../common/supply.sp
.include ../common/decoupling.sp
.include ../common/back_drive.sp

* LO inputs on their 50 ohm sources only
Rlop lop 0 50
Rlon lon 0 50

* The quad's collectors are current sources, so a current across the tank is the buffer's own
* drive, with the tank and the quad as its source impedance.
Iif xback.iftn xback.iftp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac lin 1 3.44g 3.44g
let gain = v(ifp, ifn)/v(xback.iftp, xback.iftn)
wrdata if_buffer_ac.dat gain
.endc
.end
