* Supply decoupling of the IP, four 100 um squares
Xdec1 vcc 0 cap_cmim w=100u l=100u ; 15 pF, as in the IP
Xdec2 vcc 0 cap_cmim w=100u l=100u ; 15 pF, as in the IP
Xdec3 vcc 0 cap_cmim w=100u l=100u ; 15 pF, as in the IP
Xdec4 vcc 0 cap_cmim w=100u l=100u ; 15 pF, as in the IP
