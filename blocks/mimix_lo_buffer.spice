* MIMIX LO input: DC blocks and 50 ohm terminations to the LO common mode
.subckt mimix_lo_buffer LOP LON LIP LIN VLOCM VCC GND

* DC blocks
Xc1 LOP LIP cap_cmim w=36.5u l=36.5u ; 2 pF, 5.8 ohm at 13.76 GHz against the 50 ohm termination
Xc2 LON LIN cap_cmim w=36.5u l=36.5u ; 2 pF, 5.8 ohm at 13.76 GHz against the 50 ohm termination

* terminations
Xr1 LIP VLOCM GND rppd w=8u l=1.27u b=0 ; 50 ohm, 8 um wide for 4.5 mA of LO peak current
Xr2 LIN VLOCM GND rppd w=8u l=1.27u b=0 ; 50 ohm, 8 um wide for 4.5 mA of LO peak current

* VLOCM is decoupled to VCC because the LO pair loads and the quad collectors sit on VCC.
Xc3 VLOCM VCC cap_cmim w=36.5u l=36.5u ; 2 pF, 5.8 ohm at 13.76 GHz for the common-mode return

.ends mimix_lo_buffer
