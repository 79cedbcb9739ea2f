* LNA block bench: single-tone compression into the secondary
.include ../../blocks/mimix.spice
.include ../common/supply.sp
.include ../common/rf_pins.sp

* tone_dbm is the available power of the tone
.param tone_dbm = -20
.param emf = {sqrt(0.8*pow(10, tone_dbm/10))}
Vrfp rfp_e 0 sin(0 {emf/2} 17.2g)
Vrfn rfn_e 0 sin(0 {-emf/2} 17.2g)
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50

* LO static at its zero crossing, inputs in their own 50 ohm
Rlop lop 0 50
Rlon lon 0 50

Xdut rfp rfn lop lon ifp ifn vcc 0 mimix
Rload ifp ifn 100

.save v(rfp_e) v(rfn_e) l.xdut.xfront.xt.ls1#branch l.xdut.xfront.xt.ls2#branch

.control
set wr_singlescale
set wr_vecnames

* The small-signal point of the curve is the AC run of the lna bench, which agreed with a -40 dBm
* tone within 0.04 dB at tt and ss_hot. The reader in mimix/front.py opens each level's table by name, so its level
* list must follow any change here.
* The step is 2 ps, against 1 ps where the LO runs: only the RF tone moves here, and 1 ps moved the
* LNA's gain by 0.01 dB at tt for 1.6 times the CPU.
foreach level 20 17 14
  alterparam tone_dbm = -$level
  reset
  tran 2p 17.5n 0 2p
  let emf = v(rfp_e) - v(rfn_e)
  let isec = (l.xdut.xfront.xt.ls1#branch + l.xdut.xfront.xt.ls2#branch)/2
  linearize emf isec
  wrdata single_{$level}.dat emf isec
  destroy all
end
.endc
.end
