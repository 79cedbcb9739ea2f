* Differential common-emitter LNA, neutralized, driving the transformer primary
.subckt mimix_lna INP INN EP EN CP CN TP TN PCT VB VCC GND

* input pair
Xq1 CP B1 EP GND npn13G2 Nx=10 ; 2 mA at 0.2 mA per emitter
Xq2 CN B2 EN GND npn13G2 Nx=10 ; 2 mA at 0.2 mA per emitter

* DC blocks and base feed
* cap_cmim leaves out the Metal5 bottom plate's capacitance to the substrate. With 1 pF blocks the
* extraction put 12.7 fF on each base, 8 fF of it the plate, and S11 at tt went from -19.3 to -10.4 dB.
* At 0.33 pF the plate is a third the size (7.6 fF on each base), and Lb stays at 0.8 nH. The bottom
* plate stays on the base. Turned round, it loads INP just as much, because the block is a small series
* reactance beside it, and S11 came out about 0.2 dB worse.
Xc1 INP B1 cap_cmim w=14.9u l=14.9u ; 0.33 pF, -28 ohm at 17.2 GHz, absorbed in Lb
Xc2 INN B2 cap_cmim w=14.9u l=14.9u ; 0.33 pF, -28 ohm at 17.2 GHz, absorbed in Lb
Xr1 VB B1 GND rppd w=1u l=3.2u b=0 ; 0.9 kohm, still under 1 kohm at res_wcs
Xr2 VB B2 GND rppd w=1u l=3.2u b=0 ; 0.9 kohm, still under 1 kohm at res_wcs

* cross-coupled neutralization
* Cn is 0.81 of the typical Cbc (18.0 fF at 1.9 mA, Vce 1.12 V, taken at 17.2 GHz) rather than 0.9.
* The drawn wiring adds 0.39 fF from each collector to the opposite base and 0.30 fF to its own
* base, so Xc3/Xc4 are drawn 0.1 fF smaller and Cbc less Cn stays as it was before layout.
* At cap_wcs against hbt_bcs and -20 C, Cbc with its wiring falls to 16.4 fF while Cn rises to 16.2 fF.
Xc3 CN B1 cap_cmim w=3.05u l=3.05u ; 14.44 fF drawn, 0.39 fF of wiring, 14.83 fF in all
Xc4 CP B2 cap_cmim w=3.05u l=3.05u ; 14.44 fF drawn, 0.39 fF of wiring, 14.83 fF in all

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
