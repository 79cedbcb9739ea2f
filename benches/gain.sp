* MIMIX conversion gain, two tones at 17.20 and 17.28 GHz on a 2 ps step
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp
.include common/two_tones.sp

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

* The tones deck's run on a 2 ps step, for the rows that read the gain alone. Against 1 ps the gain
* moved by 0.013 dB at most at tt and ss_cold, for about 0.65 times the CPU, while the IIP3 moved
* by up to 1.2 dB, so this deck prints none.
.tran 2p 17.5n 0 2p
.save v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames
run
linearize v(ifp) v(ifn)
wrdata gain.dat v(ifp) v(ifn)
.endc
.end
