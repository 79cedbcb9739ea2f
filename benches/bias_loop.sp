* Bias feedback loops: loop gain by Tian's method
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/rf_pins.sp

* The IP is rebuilt twice around its bias cell. The first copy opens the beta helper between its
* output (vb) and the reference base (rb), the second opens the Vbe reference between its follower
* (ba) and the base of its sense transistor (bq). The injections sit in the bench, so the product
* carries no probe. The second copy's RF and LO pins see plain 50 ohm, which is all a loop at a few
* tens of MHz can tell apart.
Vvcc vcc 0 {vdd}
Rsp rfp_src 0 50
Rsn rfn_src 0 50
Rlop lop 0 50
Rlon lon 0 50
Xfront rfp rfn ea eb ct vb vcc 0 mimix_front
Xback ea eb ct lop lon ifp ifn iref irefct irefif vlocm vcc 0 mimix_back
Xbias vb rb ba ba iref irefct irefif vlocm enbl hlin vcc 0 mimix_bias_loop
Xwvb vb 0 cparasitic c=10f
Rload ifp ifn 100

Rsp2 rfp2 0 50
Rsn2 rfn2 0 50
Rlop2 lop2 0 50
Rlon2 lon2 0 50
Xfront2 rfp2 rfn2 ea2 eb2 ct2 vb2 vcc 0 mimix_front
Xback2 ea2 eb2 ct2 lop2 lon2 ifp2 ifn2 iref2 irefct2 irefif2 vlocm2 vcc 0 mimix_back
Xbias2 vb2 vb2 ba2 bq2 iref2 irefct2 irefif2 vlocm2 enbl hlin vcc 0 mimix_bias_loop
Xwvb2 vb2 0 cparasitic c=10f
Rload2 ifp2 ifn2 100

Vi rb vb dc 0 ac 0
Ii 0 rb dc 0 ac 0
Vj bq2 ba2 dc 0 ac 0
Ij 0 bq2 dc 0 ac 0
.save v(vcc) v(vb) v(rb) v(xbias.rc) i(vi) v(ba2) v(bq2) i(vj)

.control
op
let helper_headroom_v = v(vcc) - v(xbias.rc)
print helper_headroom_v

alter @vi[acmag] = 1
ac dec 20 1k 100g
let tv = -v(vb)/v(rb)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 1k 100g
let ti = i(vi)/(1 - i(vi))
let tv = ac1.tv
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac unity_hz when loop_db=0 fall=1
meas ac loop_dc_db find loop_db at=1k
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_deg
print phase_margin_deg

alter @ii[acmag] = 0
alter @vj[acmag] = 1
ac dec 20 1k 100g
let uv = -v(ba2)/v(bq2)
alter @vj[acmag] = 0
alter @ij[acmag] = 1
ac dec 20 1k 100g
let ui = i(vj)/(1 - i(vj))
let uv = ac3.uv
let vbe_gain = (uv*ui - 1)/(uv + ui + 2)
let vbe_db = db(vbe_gain)
let vbe_deg = 180/pi*cph(vbe_gain)
meas ac vbe_unity_hz when vbe_db=0 fall=1
meas ac vbe_dc_db find vbe_db at=1k
meas ac vbe_phase_deg find vbe_deg at=vbe_unity_hz
let vbe_margin_deg = 180 + vbe_phase_deg
print vbe_margin_deg
.endc
.end
