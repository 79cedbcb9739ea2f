* MIMIX single-tone compression bench
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/lo.sp
.include common/rf_pins.sp

* 17.20 GHz at pin_dbm available, 2 x 50 ohm
.param pin_dbm = -40
.param vtone = {sqrt(8*100*1e-3*pwr(10, pin_dbm/10))/2}
Vrfp rfp_e 0 sin(0 {vtone} 17.2g)
Vrfn rfn_e 0 sin(0 {-vtone} 17.2g)
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.tran 1p 17.5n 0 1p
.save v(ifp) v(ifn) v(xdut.xfront.cp) v(xdut.xfront.cn) v(xdut.xfront.ep) v(xdut.xfront.en)
+ l.xdut.xfront.xt.ls1#branch l.xdut.xfront.xt.ls2#branch

.control
set wr_singlescale
set wr_vecnames
run
let vce_p = v(xdut.xfront.cp) - v(xdut.xfront.ep)
let vce_n = v(xdut.xfront.cn) - v(xdut.xfront.en)
meas tran vce_p_max max vce_p from=5n to=17.5n
meas tran vce_n_max max vce_n from=5n to=17.5n
let pair_a = l.xdut.xfront.xt.ls1#branch
let pair_b = -l.xdut.xfront.xt.ls2#branch
meas tran pair_a_min min pair_a from=5n to=17.5n
meas tran pair_b_min min pair_b from=5n to=17.5n
let lna_vce_peak_v = (vce_p_max gt vce_n_max)*vce_p_max + (vce_p_max le vce_n_max)*vce_n_max
let quad_min_ma = 1000*((pair_a_min lt pair_b_min)*pair_a_min + (pair_a_min ge pair_b_min)*pair_b_min)
print lna_vce_peak_v
print quad_min_ma
linearize v(ifp) v(ifn)
wrdata sweep.dat v(ifp) v(ifn)
.endc
.end
