* MIMIX output noise at 3.44 GHz with the LO static at its zero crossing and at its peak
.include ../../blocks/mimix.spice
.include ../common/modes.sp
.include ../common/supply.sp
.include ../common/rf_pins.sp

* ngspice has no periodic noise analysis, so the mixer's noise is only estimated here from the
* two static states of the LO. The source and load resistors are noiseless, so that only the
* front end's own devices are counted.
Vs rfp_e rfn_e dc 0 ac 1
Rsp rfp_e rfp_src 50 noisy=0
Rsn rfn_e rfn_src 50 noisy=0
Rref rfn_e 0 1g noisy=0

Xdut rfp rfn lop lon ifp ifn enbl hlin vcc 0 mimix
Rload ifp ifn 100 noisy=0

* LO inputs on their 50 ohm sources. A DC current through the terminations holds the LO pair
* where the LO's peak would (vlo/2 across each 50 ohm, 4.47 mA).
Rlop lop 0 50
Rlon lon 0 50
Ihold xdut.xback.lin xdut.xback.lip dc 0

.control
* One point, so print gives 'name = value' lines. The last argument makes ngspice keep
* each device's output noise (onoise_DEVICE, V/sqrt(Hz)) beside the total.

* zero crossing
noise v(ifp, ifn) vs lin 1 3.44g 3.44g 1
print all > back_noise_cross.txt

* LO pair held at the peak
alter @ihold[dc] = 4.47213595e-3
noise v(ifp, ifn) vs lin 1 3.44g 3.44g 1
print all > back_noise_peak.txt
.endc
.end
