* Differential common-emitter LNA, neutralized, driving the transformer primary
.subckt mimix_lna INP INN LP LN BP BN EP EN CP CN TP TN PCT VB VCC GND

* input pair
Xq1 CP BP EP GND npn13G2 Nx=10 ; 2 mA at 0.2 mA per emitter
Xq2 CN BN EN GND npn13G2 Nx=10 ; 2 mA at 0.2 mA per emitter

* DC blocks and base feed
* The base coils are lumped outside the cell (LP to BP, LN to BN), and the blocks sit on the pad side
* of them. Each Metal5 bottom plate, whose substrate capacitance cap_cmim leaves out, is on INP/INN,
* where it and its strap put 9.7 fF beside the 50 fF pad. On the base, the 0.33 pF block put 7.6 fF
* there, lowered the input's real part and left S11 at -10.7 dB at ss_cold. Off the base the block can be
* 1 pF, and the base keeps 2.5 fF of wiring to ground.
Xc1 LP INP cap_cmim w=25.8u l=25.8u ; 1 pF, -9 ohm at 17.2 GHz, absorbed in Lb
Xc2 LN INN cap_cmim w=25.8u l=25.8u ; 1 pF, -9 ohm at 17.2 GHz, absorbed in Lb
Xr1 VB BP GND rppd w=1u l=3.2u b=0 ; 0.9 kohm, still under 1 kohm at res_wcs
Xr2 VB BN GND rppd w=1u l=3.2u b=0 ; 0.9 kohm, still under 1 kohm at res_wcs

* cross-coupled neutralization
* Cn is 0.82 of the typical Cbc (18.0 fF at 1.9 mA, Vce 1.12 V, taken at 17.2 GHz) with the wiring
* counted. The drawn wiring adds 0.37 fF from each collector to the opposite base and 0.30 fF to its
* own base. Xc3/Xc4 were 3.05 um with the blocks on the bases, and moving the blocks took about 1e-4
* off the least mu (near 5 GHz) at every corner, so they are drawn at 3.07 um to win it back.
* At cap_wcs against hbt_bcs and -20 C, Cbc with its wiring falls to 16.4 fF while Cn rises to about
* 16.5 fF. mu there peaks near this size and falls below 1 with about 1.7 fF more.
Xc3 CN BP cap_cmim w=3.07u l=3.07u ; 14.63 fF drawn, 0.37 fF of wiring, 15.00 fF in all
Xc4 CP BN cap_cmim w=3.07u l=3.07u ; 14.63 fF drawn, 0.37 fF of wiring, 15.00 fF in all

* primary tuning
Xc5 CP CN cap_cmim w=8.4u l=8.4u ; 106 fF, centres Gm x aT on 17.2 GHz with lp 0.7 nH and the trap's inductive share

* image trap
* A series resonance across the primary at 10.32 GHz shunts the collector current there, the LNA's own
* noise included, which the input match alone can't reject. The coil is lumped outside the cell.
Xc7 CP TP cap_cmim w=8u l=8u ; 96 fF, in series with Xc8 resonates with 5 nH at 10.32 GHz
Xc8 CN TN cap_cmim w=8u l=8u ; 96 fF, in series with Xc7 resonates with 5 nH at 10.32 GHz

* centre-tap feed
* The least drop, and so the highest Vce, is at -20 C and 1.6 V, where the PTAT current is least.
Xr3 VCC PCT GND rppd w=12u l=4.2u b=0 ; 97 ohm, Vce 1.12 V at tt and 1.28 V at ss, 1.6 V, -20 C, under BVCEO 1.4 V
Xc6 PCT GND cap_cmim w=40u l=40u ; 2.4 pF, 4 ohm at 17.2 GHz for the common mode

.ends mimix_lna
