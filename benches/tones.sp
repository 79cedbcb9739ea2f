* MIMIX two-tone conversion bench
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp
.include common/two_tones.sp

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.tran 1p 17.5n 0 1p
.save v(ifp) v(ifn) i(vvcc) v(vsup) l.xdut.lwbias#branch l.xdut.xfront.xt.ls1#branch l.xdut.xfront.xt.ls2#branch
+ v(xdut.xfront.cp) v(xdut.xfront.cn) v(xdut.xfront.ep) v(xdut.xfront.en)

.control
set wr_singlescale
set wr_vecnames
run
let supply = -v(vsup)*i(vvcc)
meas tran supply_w avg supply from=5n to=17.5n
meas tran bias_a avg l.xdut.lwbias#branch from=5n to=17.5n
let pair_a = l.xdut.xfront.xt.ls1#branch
let pair_b = -l.xdut.xfront.xt.ls2#branch
meas tran pair_a_min min pair_a from=5n to=17.5n
meas tran pair_b_min min pair_b from=5n to=17.5n
let power_mw = supply_w*1000
let bias_ma = bias_a*1000
let quad_min_ma = 1000*((pair_a_min lt pair_b_min)*pair_a_min + (pair_a_min ge pair_b_min)*pair_b_min)
print power_mw
print bias_ma
print quad_min_ma

* LNA collector-emitter peak, either device
let vce_q1 = v(xdut.xfront.cp) - v(xdut.xfront.ep)
let vce_q2 = v(xdut.xfront.cn) - v(xdut.xfront.en)
meas tran vce_q1_max max vce_q1 from=5n to=17.5n
meas tran vce_q2_max max vce_q2 from=5n to=17.5n
let lna_vce_peak_v = (vce_q1_max ge vce_q2_max)*vce_q1_max + (vce_q1_max lt vce_q2_max)*vce_q2_max
print lna_vce_peak_v
linearize v(ifp) v(ifn)
wrdata tones.dat v(ifp) v(ifn)
.endc
.end
