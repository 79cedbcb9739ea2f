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
Xm1 CT IREF GND GND sg13_lv_nmos w=50u l=0.5u ng=25 as=9.8p ad=9.8p ps=61.8u pd=61.8u ; 3 mA, 1:25 of the reference, narrow to keep CT under 50 fF
Xm2 TAIL IREF GND GND sg13_lv_nmos w=50u l=0.5u ng=25 as=9.8p ad=9.8p ps=61.8u pd=61.8u ; 3 mA LO tail, 1:25 of the reference
Xm3 IREF IREF GND GND sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 125 uA reference diode, one 2 um finger like the sinks
Xc3 IREF GND cap_cmim w=25.8u l=25.8u ; 1 pF holds the sink gates against the LO coupled through Cgd

.ends mimix_core
