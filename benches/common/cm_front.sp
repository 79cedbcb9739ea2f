* Whole front end for the common-mode benches, with its own supply, RF pins, LO inputs and IF load

* hold is a DC current through the two LO terminations, which holds the LO pair where a static
* LO at that level would. A current source adds nothing to the small-signal network, so the LO
* inputs keep the impedance of their 50 ohm sources. At hold=0 the LO sits at its zero crossing.
.subckt mimix_cm_front rfp_src rfn_src enbl hlin hold=0
Vvcc vsup 0 {vdd}
Xbwv vsup vcc mimix_bondwire
Xpadv vcc 0 mimix_pad
Xbwp rfp_src rfp mimix_bondwire
Xbwn rfn_src rfn mimix_bondwire
Xpadp rfp 0 mimix_pad
Xpadn rfn 0 mimix_pad
Rlop lop 0 50
Rlon lon 0 50
Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100
Ihold xdut.xback.lin xdut.xback.lip dc {hold}
.ends mimix_cm_front
