* LNA two-port stability, RF pins to the transformer secondary
.include ../blocks/mimix.spice
.include common/modes.sp
.include common/rf_pins.sp
.include common/cm_front.sp

* Ports take unit AC currents in turn, which gives the open-circuit Z-parameters.

* differential mode, quad detached, the secondary ends as port 2
Vvcc vcc 0 {vdd}
Xfront rfp rfn ea eb ct vb vcc 0 mimix_front
Xbias vb iref irefct irefif vlocm enbl hlin vcc 0 mimix_bias
Riref iref 0 10k
Rirefct irefct 0 10k
Rirefif irefif 0 7.5k
Rct ct 0 1meg
Rdcp rfp_src 0 1meg
Rdcn rfn_src 0 1meg
Id1 rfn_src rfp_src dc 0 ac 0
Id2 eb ea dc 0 ac 0

* common mode on the whole front end, the RF pins tied as port 1 and the secondary's centre tap as
* port 2, so the sink, quad and LO pair terminate CT. One copy has the LO at its zero crossing and
* the other holds the LO pair at the LO's peak (vlo/2 across each 50 ohm termination).
.param vlo = {sqrt(8*100*1e-3)/2}
Xcross cross_p cross_n enbl hlin mimix_cm_front hold=0
Xswitch switch_p switch_n enbl hlin mimix_cm_front hold={vlo/100}
Rdccp cross_p 0 1meg
Rdccn cross_n 0 1meg
Rdcsp switch_p 0 1meg
Rdcsn switch_n 0 1meg
Ic1cp 0 cross_p dc 0 ac 0
Ic1cn 0 cross_n dc 0 ac 0
Ic1sp 0 switch_p dc 0 ac 0
Ic1sn 0 switch_n dc 0 ac 0
Ic2c 0 xcross.xdut.ct dc 0 ac 0
Ic2s 0 xswitch.xdut.ct dc 0 ac 0

.save v(rfp_src) v(rfn_src) v(ea) v(eb) v(cross_p) v(cross_n) v(switch_p) v(switch_n)
+ v(xcross.xdut.ct) v(xswitch.xdut.ct)

.control
set wr_singlescale
set wr_vecnames

* differential
alter @id1[acmag] = 1
ac lin 237 1g 60g
let z11 = v(rfp_src, rfn_src)
let z21 = v(ea, eb)
alter @id1[acmag] = 0
alter @id2[acmag] = 1
ac lin 237 1g 60g
let z11 = ac1.z11
let z21 = ac1.z21
let z12 = v(rfp_src, rfn_src)
let z22 = v(ea, eb)
wrdata stability.dat z11 z21 z12 z22

* common mode: half the unit current into each pin, pin voltages averaged
alter @id2[acmag] = 0
alter @ic1cp[acmag] = 0.5
alter @ic1cn[acmag] = 0.5
alter @ic1sp[acmag] = 0.5
alter @ic1sn[acmag] = 0.5
ac lin 237 1g 60g
let z11c = (v(cross_p) + v(cross_n))/2
let z21c = v(xcross.xdut.ct)
let z11s = (v(switch_p) + v(switch_n))/2
let z21s = v(xswitch.xdut.ct)
alter @ic1cp[acmag] = 0
alter @ic1cn[acmag] = 0
alter @ic1sp[acmag] = 0
alter @ic1sn[acmag] = 0
alter @ic2c[acmag] = 1
alter @ic2s[acmag] = 1
ac lin 237 1g 60g
let z11 = ac3.z11c
let z21 = ac3.z21c
let z12 = (v(cross_p) + v(cross_n))/2
let z22 = v(xcross.xdut.ct)
wrdata cm_crossing.dat z11 z21 z12 z22
let z11 = ac3.z11s
let z21 = ac3.z21s
let z12 = (v(switch_p) + v(switch_n))/2
let z22 = v(xswitch.xdut.ct)
wrdata cm_switched.dat z11 z21 z12 z22
.endc
.end
