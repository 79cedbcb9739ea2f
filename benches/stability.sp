* LNA two-port stability, RF pins to the transformer secondary
.include ../blocks/mimix.spice
.include common/rf_pins.sp

* The quad is detached: the secondary ends are port 2. Ports take unit AC currents in turn,
* which gives the open-circuit Z-parameters, in differential and common mode.
Vvcc vcc 0 {vdd}
Xfront rfp rfn ea eb ct vb vcc 0 mimix_front
Xbias vb iref irefif vlocm vcc 0 mimix_bias
Riref iref 0 5k
Rirefif irefif 0 7.5k
Rct ct 0 1meg
Rdcp rfp_src 0 1meg
Rdcn rfn_src 0 1meg

Id1 rfn_src rfp_src dc 0 ac 0
Id2 eb ea dc 0 ac 0
Ic1p 0 rfp_src dc 0 ac 0
Ic1n 0 rfn_src dc 0 ac 0
Ic2p 0 ea dc 0 ac 0
Ic2n 0 eb dc 0 ac 0
.save v(rfp_src) v(rfn_src) v(ea) v(eb)

.control
set wr_singlescale
set wr_vecnames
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

* common mode: half the unit current into each side, voltages averaged
alter @id2[acmag] = 0
alter @ic1p[acmag] = 0.5
alter @ic1n[acmag] = 0.5
ac lin 237 1g 60g
let z11 = (v(rfp_src) + v(rfn_src))/2
let z21 = (v(ea) + v(eb))/2
alter @ic1p[acmag] = 0
alter @ic1n[acmag] = 0
alter @ic2p[acmag] = 0.5
alter @ic2n[acmag] = 0.5
ac lin 237 1g 60g
let z11 = ac3.z11
let z21 = ac3.z21
let z12 = (v(rfp_src) + v(rfn_src))/2
let z22 = (v(ea) + v(eb))/2
wrdata stability_cm.dat z11 z21 z12 z22
.endc
.end
