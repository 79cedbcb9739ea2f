* Bond wire, 25 um gold, about 1 mm

* r is the skin resistance at 17.2 GHz
.subckt mimix_bondwire a b l=400p r=0.5
L1 a m {l}
R1 m b {r}
.ends mimix_bondwire
