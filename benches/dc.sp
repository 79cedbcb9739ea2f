* MIMIX DC ladder, settled values with the LO at its zero crossing
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/supply.sp
.include common/rf_pins.sp

Rsp rfp_src 0 50
Rsn rfn_src 0 50
Rlop lop 0 50
Rlon lon 0 50
Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100

.tran 1n 2u

* branch and device currents
.save all @q.xdut.xfront.xlna.xq1.qnpn13g2[ic] @q.xdut.xfront.xlna.xq2.qnpn13g2[ic]
+ @n.xdut.xback.xcore.xm1.nsg13_lv_nmos[ids] @n.xdut.xback.xcore.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xback.xif.xm1.nsg13_lv_nmos[ids] @n.xdut.xback.xif.xm2.nsg13_lv_nmos[ids]

.control
run
let last = length(time) - 1
let vcc_v = v(vcc)[last]
print vcc_v
let lna_base_v = v(xdut.xfront.bp)[last]
print lna_base_v
let lna_collector_v = v(xdut.xfront.cp)[last]
print lna_collector_v
let primary_ct_v = v(xdut.xfront.pct)[last]
print primary_ct_v
let quad_base_v = v(xdut.xback.xcore.loqp)[last]
print quad_base_v
let quad_emitter_v = v(xdut.ea)[last]
print quad_emitter_v
let centre_tap_v = v(xdut.ct)[last]
print centre_tap_v
let quad_collector_v = v(xdut.xback.iftp)[last]
print quad_collector_v
let lo_base_v = v(xdut.xback.lip)[last]
print lo_base_v
let lo_tail_v = v(xdut.xback.xcore.tail)[last]
print lo_tail_v
let ef_output_v = v(ifp)[last]
print ef_output_v
let vb_v = v(xdut.vb)[last]
print vb_v
let ref_collector_v = v(xdut.xbias.xloop.rc)[last]
print ref_collector_v
let ptat_diode_v = v(xdut.xbias.xloop.pg)[last]
print ptat_diode_v
let supply_ma = -1000*i(vvcc)[last]
let bias_ma = 1000*l.xdut.lwbias#branch[last]
let lna_q1_ma = 1000*@q.xdut.xfront.xlna.xq1.qnpn13g2[ic][last]
let lna_q2_ma = 1000*@q.xdut.xfront.xlna.xq2.qnpn13g2[ic][last]
let quad_pair_a_ma = 1000*l.xdut.xfront.xt.ls1#branch[last]
let quad_pair_b_ma = -1000*l.xdut.xfront.xt.ls2#branch[last]
let ct_sink_ma = 1000*@n.xdut.xback.xcore.xm1.nsg13_lv_nmos[ids][last]
let lo_tail_ma = 1000*@n.xdut.xback.xcore.xm2.nsg13_lv_nmos[ids][last]
let ef_sink_p_ma = 1000*@n.xdut.xback.xif.xm1.nsg13_lv_nmos[ids][last]
let ef_sink_n_ma = 1000*@n.xdut.xback.xif.xm2.nsg13_lv_nmos[ids][last]
print supply_ma
print bias_ma
print lna_q1_ma
print lna_q2_ma
print quad_pair_a_ma
print quad_pair_b_ma
print ct_sink_ma
print lo_tail_ma
print ef_sink_p_ma
print ef_sink_n_ma
.endc
.end
