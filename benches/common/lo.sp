* LO at 13.76 GHz, 0 dBm available from 2 x 50 ohm, 0 V mean
.param vlo = {sqrt(8*100*1e-3)/2}
Vlop lop_e 0 sin(0 {vlo} 13.76g)
Vlon lon_e 0 sin(0 {-vlo} 13.76g)
Rlop lop_e lop 50
Rlon lon_e lon 50
