* Back end of the IP on its own: mixer core, IF tank coil, LO buffer and IF buffer into 100 ohm, the
* bias cell, and an RF current into the transformer's primary in place of the LNA

* The primary is tuned to 17.2 GHz and shunted by 1 kohm, close to its own loss, so the secondary
* feeds the quad emitters from a high impedance as the LNA's collectors do. The drive carries no
* DC, so the primary's centre tap is grounded where the LNA's is decoupled. irf is the peak current.
.param irf = 0
Irf cn cp sin(0 {irf} 17.2g) ; the bench's RF drive, irf peak
Rrf cp cn 1k ; source resistance, near the primary's own 0.9 kohm of loss at Q 12
Crf cp cn 110f ; tunes lp 0.7 nH to 17.2 GHz with the windings' own capacitance
Xt cp cn 0 ea eb ct 0 mimix_transformer lp=0.7n ls=0.6n k=0.75 kh=0.4 kx=0.15 q=12 f0=17.2g cx=15f cg=10f ; as in the front end

* wire loads of EA, EB and CT, as in the front end
Xwea ea 0 cparasitic c=4f ; 50 um of Metal5, as in the front end
Xweb eb 0 cparasitic c=4f ; 50 um of Metal5, as in the front end
Xwct ct 0 cparasitic c=2f ; 50 um of Metal5, as in the front end

Xback ea eb ct lop lon ifp ifn iref irefct irefif vlocm vcc 0 mimix_back
Xbias vb iref irefct irefif vlocm enbl hlin vcc 0 mimix_bias
Rload ifp ifn 100 ; the specification's IF load
