* MIMIX IF output: push-pull emitter followers
.subckt mimix_if_buffer IFTP IFTN IFP IFN IREFIF VCC GND

* followers
Xq9 VCC IFTP IFP GND npn13G2 Nx=10 ; 2 mA at 0.2 mA per emitter, low re and rb for 50 ohm per side
Xq10 VCC IFTN IFN GND npn13G2 Nx=10 ; 2 mA at 0.2 mA per emitter, low re and rb for 50 ohm per side

* sinks, each gate driven from the opposite tank node
* A falling output then pulls harder on its own sink, so the followers' current swings far less
* than the load current. That raises the follower gain and IIP3 at no extra DC current.
* 4 um fingers here and in the reference: the extraction holds one device per finger, and
* every transient of the front end simulates it, so 25 fingers cost half of what 50 did.
Xm1 IFP GP GND GND sg13_lv_nmos w=100u l=0.5u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u ; 2 mA, 1:25 of the reference
Xm2 IFN GN GND GND sg13_lv_nmos w=100u l=0.5u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u ; 2 mA, 1:25 of the reference
Xc2 IFTN GP cap_cmim w=25.8u l=25.8u ; 1 pF, 46 ohm at 3.44 GHz against 0.4 pF of gate
Xc3 IFTP GN cap_cmim w=25.8u l=25.8u ; 1 pF, 46 ohm at 3.44 GHz against 0.4 pF of gate
Xr1 IREFIF GP GND rppd w=0.5u l=9.6u b=0 ; 5 kohm, no DC through it, 7 ns with the gate
Xr2 IREFIF GN GND rppd w=0.5u l=9.6u b=0 ; 5 kohm, no DC through it, 7 ns with the gate

* reference
Xm3 IREFIF IREFIF GND GND sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 76 uA reference diode, one finger as wide as the sinks'
Xc1 IREFIF GND cap_cmim w=25.8u l=25.8u ; 1 pF keeps the gate line quiet at IF

.ends mimix_if_buffer
