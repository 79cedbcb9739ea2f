* Lumped centre-tapped 1:1 transformer

* lp, ls: differential inductance of each winding; k: differential coupling
* kh: coupling between the two halves of one winding
* kx: spread of the half-to-half couplings, which sets the common-mode coupling
* cx: interwinding C at each end, cg: winding end to ground
.subckt mimix_transformer p1 p2 pct s1 s2 sct gnd lp=0.6n ls=0.6n k=0.75 kh=0.4 kx=0.15
+ q=12 f0=17.2g cx=15f cg=10f
Lp1 p1 mp1 {lp/(2*(1+kh))}
Rp1 mp1 pct r={6.2831853*f0*lp/(2*q)} tc1=3.5e-3
Lp2 pct mp2 {lp/(2*(1+kh))}
Rp2 mp2 p2 r={6.2831853*f0*lp/(2*q)} tc1=3.5e-3
Ls1 s1 ms1 {ls/(2*(1+kh))}
Rs1 ms1 sct r={6.2831853*f0*ls/(2*q)} tc1=3.5e-3
Ls2 sct ms2 {ls/(2*(1+kh))}
Rs2 ms2 s2 r={6.2831853*f0*ls/(2*q)} tc1=3.5e-3

* windings
Kp Lp1 Lp2 {kh}
Ks Ls1 Ls2 {kh}

* primary to secondary, same side and crossed
K11 Lp1 Ls1 {k*(1+kh)/2+kx}
K22 Lp2 Ls2 {k*(1+kh)/2+kx}
K12 Lp1 Ls2 {k*(1+kh)/2-kx}
K21 Lp2 Ls1 {k*(1+kh)/2-kx}

Cx1 p1 s1 {cx}
Cx2 p2 s2 {cx}
Cp1 p1 gnd {cg}
Cp2 p2 gnd {cg}
Cs1 s1 gnd {cg}
Cs2 s2 gnd {cg}
.ends mimix_transformer
