* MIMIX IF buffer, differential current across the IF tank, LO static at its zero crossing
.include ../../blocks/mimix.spice
.include ../common/supply.sp
.include ../common/rf_pins.sp

* RF sources at zero, their 50 ohm kept
Rsp rfp_src 0 50
Rsn rfn_src 0 50

* LO inputs on their 50 ohm sources only
Rlop lop 0 50
Rlon lon 0 50

Xdut rfp rfn lop lon ifp ifn vcc 0 mimix
Rload ifp ifn 100

* The quad's collectors are current sources, so a current across the tank is the buffer's own
* drive. Amplitudes are in uA, into IFTP.
.param itone = 20
.param itwo = 0
Iif1 xdut.xback.iftn xdut.xback.iftp sin(0 {itone*1u} 3.44g)
Iif2 xdut.xback.iftn xdut.xback.iftp sin(0 {itwo*1u} 3.52g)

.save v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn)

.control
set wr_singlescale
set wr_vecnames

* one tone in uA, log-spaced so that a weak buffer still has levels ahead of its knee, a window of
* 12 IF cycles on a grid of 1/75 cycle
foreach level 20 60 200 600 1200 2500 4000 5500 7000
  alterparam itone = $level
  reset
  tran 3.87596899225p 8.4962n 0 4p
  linearize v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn)
  wrdata if_tone_{$level}.dat v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn)
  destroy all
end

* two tones at 3.44 and 3.52 GHz, the 12.5 ns window on a 4 ps grid
foreach level 100 300 1000
  alterparam itone = $level
  alterparam itwo = $level
  reset
  tran 4p 17.504n 0 4p
  linearize v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn)
  wrdata if_two_{$level}.dat v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn)
  destroy all
end
.endc
.end
