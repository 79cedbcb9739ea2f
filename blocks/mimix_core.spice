* MIMIX core: current-folded Gilbert quad, LO output pair, IF tank and bias mirror
.subckt mimix_core EA EB CT IFTP IFTN LIP LIN IREF VCC GND

* switching quad
Xq3 IFTP LOQP EA GND npn13G2 Nx=4 ; 0.75 mA each at the LO crossing, 0.19 mA per emitter, near peak fT
Xq4 IFTN LOQN EA GND npn13G2 Nx=4 ; 0.75 mA each at the LO crossing, 0.19 mA per emitter, near peak fT
Xq5 IFTP LOQN EB GND npn13G2 Nx=4 ; 0.75 mA each at the LO crossing, 0.19 mA per emitter, near peak fT
Xq6 IFTN LOQP EB GND npn13G2 Nx=4 ; 0.75 mA each at the LO crossing, 0.19 mA per emitter, near peak fT

* IF tank
* The two capacitors are placed head to tail so that both tank nodes see the same plate.
Xc1 IFTP IFTN cap_cmim w=9u l=9u ; 0.12 pF each, tunes 2.3 nH per side to 3.44 GHz with the quad, coil, followers and their sink gates
Xc2 IFTN IFTP cap_cmim w=9u l=9u ; 0.12 pF each, tunes 2.3 nH per side to 3.44 GHz with the quad, coil, followers and their sink gates
* The shunt resistors go to VCC rather than across the tank. They then also damp the
* common mode of the IF coil, which otherwise oscillates with the quad near 17 GHz.
Xr1 IFTP VCC GND rppd w=2u l=1.67u b=0 ; 250 ohm per side, loaded Q near 3 with the coil
Xr2 IFTN VCC GND rppd w=2u l=1.67u b=0 ; 250 ohm per side, loaded Q near 3 with the coil

* LO output pair
Xq7 LOQN LIP TAIL GND npn13G2 Nx=10 ; 1.5 mA each at the crossing, 3 mA switched, low Vbe for the tail headroom
Xq8 LOQP LIN TAIL GND npn13G2 Nx=10 ; 1.5 mA each at the crossing, 3 mA switched, low Vbe for the tail headroom
Xr3 VCC LOQN GND rppd w=6u l=1.35u b=0 ; 70 ohm, 0.21 V at the quad bases keeps Q7/Q8 Vbc under 0.3 V at the LO peak
Xr4 VCC LOQP GND rppd w=6u l=1.35u b=0 ; 70 ohm, 0.21 V at the quad bases keeps Q7/Q8 Vbc under 0.3 V at the LO peak

* sinks and reference
* Four wide fingers a sink, because the extraction holds one device per finger and every
* transient of the front end simulates them. The reference is three 6.25 um fingers in
* series, close to the sinks' finger width. One 2 um finger against 11.8 um fingers would
* leave the ratio to the model's narrow-width effects, which change between corners.
Xm1 CT IREF GND GND sg13_lv_nmos w=47.2u l=0.5u ng=4 as=12.51p ad=8.968p ps=72.92u pd=48.72u ; 3 mA, width trimmed to the former 25-finger sink's current at the five corners, narrow to keep CT under 50 fF
Xm2 TAIL IREF GND GND sg13_lv_nmos w=47.2u l=0.5u ng=4 as=12.51p ad=8.968p ps=72.92u pd=48.72u ; 3 mA LO tail, same as the CT sink
Xm3a IREF IREF REF1 GND sg13_lv_nmos w=6.25u l=0.5u ng=1 as=1.188p ad=2.125p ps=6.63u pd=13.18u ; 125 uA reference diode, top of the stack
Xm3b REF1 IREF REF2 GND sg13_lv_nmos w=6.25u l=0.5u ng=1 as=1.188p ad=1.188p ps=6.63u pd=6.63u ; middle of the reference stack
Xm3c REF2 IREF GND GND sg13_lv_nmos w=6.25u l=0.5u ng=1 as=2.125p ad=1.188p ps=13.18u pd=6.63u ; bottom of the reference stack
Xc3 IREF GND cap_cmim w=25.8u l=25.8u ; 1 pF holds the sink gates against the LO coupled through Cgd

.ends mimix_core
