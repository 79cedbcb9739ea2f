* Beta-helper loop gain, Tian's method
.include ../blocks/mimix.spice
.include common/rf_pins.sp

* The IP is rebuilt around its bias cell with the loop opened between the helper's output (vb)
* and the reference base (rb). Both injections sit in the bench, so the product carries no probe.
Vvcc vcc 0 {vdd}
Rsp rfp_src 0 50
Rsn rfn_src 0 50
Rlop lop 0 50
Rlon lon 0 50
Xfront rfp rfn ea eb ct vb vcc 0 mimix_front
Xback ea eb ct lop lon ifp ifn iref irefif vlocm vcc 0 mimix_back
Xbias vb rb iref irefif vlocm vcc 0 mimix_bias_loop
Xwvb vb 0 cparasitic c=10f
Rload ifp ifn 100

Vi rb vb dc 0 ac 0
Ii 0 rb dc 0 ac 0
.save v(vcc) v(vb) v(rb) v(xbias.rc) i(vi)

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
.endc
.end
