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
Iif xdut.xback.iftn xdut.xback.iftp sin(0 {itone*1u} 3.44g)

.save v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn)

.control
set wr_singlescale
set wr_vecnames

* one tone in uA, each with a window of 12.5 ns after 5 ns on a 4 ps grid. The levels from 200 uA
* to 600 uA hold the knee of a buffer whose sinks run short, which would otherwise fall between
* 20 uA and 2.5 mA and leave its fit too few levels. The reader in mimix/back.py opens each level's
* table by name.
foreach level 20 200 600 2500 4000 7000
  alterparam itone = $level
  reset
  tran 4p 17.5n 0 4p
  linearize v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn)
  wrdata if_tone_{$level}.dat v(ifp) v(ifn) v(xdut.xback.iftp) v(xdut.xback.iftn)
  destroy all
end
.endc
.end
