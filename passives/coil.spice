* Lumped coils: single and centre-tapped

* l: inductance, q: quality factor at f0, cp: shunt C at each end
* The series R gives the Q at f0 and follows copper at 3500 ppm/K.
.subckt mimix_coil a b gnd l=1n q=12 f0=17.2g cp=5f
L1 a m {l}
R1 m b r={6.2831853*f0*l/q} tc1=3.5e-3
C1 a gnd {cp}
C2 b gnd {cp}
.ends mimix_coil

* lside: inductance each half shows in differential drive, k: coupling of the halves
.subckt mimix_coil_ct a b ct gnd lside=2.3n k=0.4 q=10 f0=3.44g cp=20f
La a ma {lside/(1+k)}
Ra ma ct r={6.2831853*f0*lside/q} tc1=3.5e-3
Lb ct mb {lside/(1+k)}
Rb mb b r={6.2831853*f0*lside/q} tc1=3.5e-3
Kab La Lb {k}
C1 a gnd {cp}
C2 b gnd {cp}
.ends mimix_coil_ct
