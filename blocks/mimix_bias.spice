* MIMIX bias: PTAT core, beta helper for the LNA bases, PTAT reference currents and the LO common mode

.subckt mimix_bias_loop VB RB IREF IREFIF VLOCM VCC GND

* PTAT core
Xp1 PG PG VCC VCC sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; mirror unit, 5 uA, wide and long for Vsd down to 0.2 V
Xp2 NB PG VCC VCC sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; one unit
Xq1 PG NB N1 GND npn13G2 Nx=8 ; 1:8 against Xq2
Xq2 NB NB GND GND npn13G2 Nx=1 ; diode at 5 uA
Xr1 N1 GND GND rppd w=0.5u l=21.8u b=0 ; 11.2 kohm, VT ln 8 at 5 uA

* start-up
* Xq7 copies the core current and only beats the weak pull-up once the core runs. A dead
* core therefore leaves SU high and Xs1 drags the mirror gates down, also in an operating point.
Xs3 SU GND VCC VCC sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-up, 1.1 to 1.9 uA
Xq7 SU NB GND GND npn13G2 Nx=1 ; sense, 5 uA when the core runs
Xs1 PG SU GND GND sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; kick, off in operation

* reference currents
Xp3 IREF PG VCC VCC sg13_lv_pmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; 120 uA, 24 units
Xp4 IREFIF PG VCC VCC sg13_lv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; 80 uA, 16 units

* beta helper
* The reference runs at 75 uA rather than 0.2 mA, so the cell stays under 0.5 mA at ff_hot.
* Xr3 restores 2.0 mA in each LNA device (1:26.7) and scales with Xr1, so the ratio holds over temperature.
Xp5 RC PG VCC VCC sg13_lv_pmos w=150u l=2u ng=15 as=30p ad=30p ps=166u pd=166u ; 75 uA, 15 units
Xq3 RC QB QE GND npn13G2 Nx=1 ; LNA reference, one emitter
Xr2 RB QB GND rppd w=0.5u l=52u b=0 ; 26.6 kohm, same drop as the LNA's 1 kohm base feed
Xr3 QE GND GND rppd w=2u l=2.84u b=0 ; 400 ohm, trimmed for 2.0 mA per LNA device at tt
Xm1 VCC RC VB VB sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; follower in an isolated p-well, near weak inversion for a low Vgs
Xq4 VB NB GND GND npn13G2 Nx=3 ; pull-down 15 uA, well above a reversed LNA base current
Xc1 RC GND cap_cmim w=115u l=115u ; 20 pF dominant pole, well below the VB pole
Xc2 VB GND cap_cmim w=58u l=58u ; 5 pF holds the LNA bases at the 80 MHz tone spacing

* LO common mode
Xr4 VCC VA GND rppd w=0.5u l=76u b=0 ; 38.7 kohm, offset near 0.25 V set by the ratio to Xr1
Xp6 VG VG VA VA sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; level shift, finger of Xp8
Xq5 VG NB GND GND npn13G2 Nx=1 ; 5 uA through Xr4
Xp7 VLOCM PG VCC VCC sg13_lv_pmos w=70u l=2u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u ; 35 uA, still 27 uA at ss_cold for 20 uA of LO base current
Xp8 GND VG VLOCM VLOCM sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; source follower, wide for 1.4 to 2 kohm out

.ends mimix_bias_loop

.subckt mimix_bias VB IREF IREFIF VLOCM VCC GND
Xloop VB VB IREF IREFIF VLOCM VCC GND mimix_bias_loop
.ends mimix_bias
