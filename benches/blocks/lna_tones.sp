* LNA block bench: single-tone compression and two-tone IM3 into the secondary
.include ../../blocks/mimix.spice
.include ../common/supply.sp
.include ../common/rf_pins.sp

* tone_dbm is the available power of each tone, and two_tones switches on the tone at 17.28 GHz
.param tone_dbm = -40 two_tones = 0
.param emf = {sqrt(0.8*pow(10, tone_dbm/10))}
Vrfp1 rfp_e1 0 sin(0 {emf/2} 17.2g)
Vrfp2 rfp_e rfp_e1 sin(0 {two_tones*emf/2} 17.28g)
Vrfn1 rfn_e1 0 sin(0 {-emf/2} 17.2g)
Vrfn2 rfn_e rfn_e1 sin(0 {-two_tones*emf/2} 17.28g)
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

* The step is 2 ps, against 1 ps where the LO runs: only the RF tones move here, and 1 ps moved the
* LNA's gain by 0.01 dB and its IIP3 by 0.03 dB at tt for 1.6 times the CPU.

* one tone, 43 cycles after 5 ns
* The reader in mimix/front.py opens each level's table by name, so its level lists must follow
* any change here.
foreach level 40 30 24 20 17 14
  alterparam tone_dbm = -$level
  reset
  tran 2p 7.5n 0 2p
  let emf = v(rfp_e) - v(rfn_e)
  let isec = (l.xdut.xfront.xt.ls1#branch + l.xdut.xfront.xt.ls2#branch)/2
  linearize emf isec
  wrdata single_{$level}.dat emf isec
end

* two tones, 5 ns settling, then 12.5 ns
alterparam two_tones = 1
foreach level 35 29 23
  alterparam tone_dbm = -$level
  reset
  tran 2p 17.5n 0 2p
  let emf = v(rfp_e) - v(rfn_e)
  let isec = (l.xdut.xfront.xt.ls1#branch + l.xdut.xfront.xt.ls2#branch)/2
  linearize emf isec
  wrdata two_{$level}.dat emf isec
end
.endc
.end
