* MIMIX whole front end, one RF tone at 17.2 GHz stepped in level, LO running
.include ../../blocks/mimix.spice
.include ../common/modes.sp
.include ../common/supply.sp
.include ../common/lo.sp
.include ../common/rf_pins.sp

* RF tone, prf dBm available from 2 x 50 ohm
.param prf = -24
.param vrf = {sqrt(8*100*1e-3*pow(10, prf/10))/2}
Vrfp rfp_e 0 sin(0 {vrf} 17.2g)
Vrfn rfn_e 0 sin(0 {-vrf} 17.2g)
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.save v(rfp_e) v(rfn_e) v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn)
+ l.xdut.xfront.xt.ls1#branch l.xdut.xfront.xt.ls2#branch

.control
set wr_singlescale
set wr_vecnames

* Each stage's input and output in situ, for its compression. The small-signal level of every
* stage is the first tone of the two-tone run, so only the levels near the 1 dB point run here.
* The list holds the levels of both modes in mimix/back.py, which runs three of them one by one
* and opens each table by its name.
* The step is 2 ps: against 1 ps at tt, at -20 dBm, the stage gains read here moved by 0.04 dB at
* most for 0.6 times the CPU.
foreach level -24 -20 -16 -12
  alterparam prf = $level
  reset
  tran 2p 17.5n 0 2p
  let pair_a = l.xdut.xfront.xt.ls1#branch
  let pair_b = -l.xdut.xfront.xt.ls2#branch
  linearize v(rfp_e) v(rfn_e) v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn) pair_a pair_b
  wrdata one_tone_{$level}.dat v(rfp_e) v(rfn_e) v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn) pair_a pair_b
  destroy all
end
.endc
.end
