* Supply decoupling of the IP, four 100 um squares
Xdec1 vcc 0 cap_cmim w=100u l=100u
Xdec2 vcc 0 cap_cmim w=100u l=100u
Xdec3 vcc 0 cap_cmim w=100u l=100u
Xdec4 vcc 0 cap_cmim w=100u l=100u
