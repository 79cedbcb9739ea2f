* MIMIX 17.2 GHz receive front end

.include mimix_lna.spice
.include mimix_core.spice
.include mimix_lo_buffer.spice
.include mimix_bias.spice
.include mimix_if_buffer.spice

* LNA with its coils and the transformer, up to the quad emitters
.subckt mimix_front RFP RFN EA EB CT VB VCC GND
Xlna RFP RFN LP LN BP BN EP EN CP CN TP TN PCT VB VCC GND mimix_lna
XLbp LP BP GND mimix_coil l=0.8n q=12 f0=17.2g cp=8f
XLbn LN BN GND mimix_coil l=0.8n q=12 f0=17.2g cp=8f
XLep EP GND GND mimix_coil l=150p q=12 f0=17.2g cp=3f
XLen EN GND GND mimix_coil l=150p q=12 f0=17.2g cp=3f
Xt CP CN PCT EA EB CT GND mimix_transformer lp=0.7n ls=0.6n k=0.75 kh=0.4 kx=0.15 q=12 f0=17.2g cx=15f cg=10f
XLtr TP TN PCT GND mimix_coil_ct lside=2.5n k=0.5 q=10 f0=10.32g cp=5f

* wire loads
* Each counts only the run outside the drawn cells, which carry their own wiring: CP and CN
* about 30 um from the LNA's edge to the primary, EA, EB and CT about 50 um of Metal5 from the
* secondary to the core's edge.
Xwcp CP GND cparasitic c=3f
Xwcn CN GND cparasitic c=3f
Xwea EA GND cparasitic c=4f
Xweb EB GND cparasitic c=4f
Xwct CT GND cparasitic c=2f
.ends mimix_front

* Mixer core, IF tank, LO termination and IF followers
.subckt mimix_back EA EB CT LOP LON IFP IFN IREF IREFCT IREFIF VLOCM VCC GND
Xcore EA EB CT IFTP IFTN LIP LIN IREF IREFCT VCC GND mimix_core
XLif IFTP IFTN VCC GND mimix_coil_ct lside=2.3n k=0.4 q=10 f0=3.44g cp=20f
Xlo LOP LON LIP LIN VLOCM VCC GND mimix_lo_buffer
Xif IFTP IFTN IFP IFN IREFIF VCC GND mimix_if_buffer

* wire loads
* Only the wiring between the drawn cells: LIP and LIN from the LO buffer's edge to the core's,
* the IF nodes about 80 um to the coil and the followers, and IFP and IFN about 100 um of Metal5
* from the followers' edge to the IF pins.
Xwlip LIP GND cparasitic c=4f
Xwlin LIN GND cparasitic c=4f
Xwiftp IFTP GND cparasitic c=6f
Xwiftn IFTN GND cparasitic c=6f
Xwifp IFP GND cparasitic c=8f
Xwifn IFN GND cparasitic c=8f
.ends mimix_back

.subckt mimix RFP RFN LOP LON IFP IFN ENBL HLIN VCC GND
Xfront RFP RFN EA EB CT VB VCC GND mimix_front
Xback EA EB CT LOP LON IFP IFN IREF IREFCT IREFIF VLOCM VCC GND mimix_back

* The bias cell's supply route is kept as its own branch, so the benches can read its current.
Lwbias VCC VCCB 50p
Xbias VB IREF IREFCT IREFIF VLOCM ENBL HLIN VCCB GND mimix_bias
Xwvb VB GND cparasitic c=10f

* supply decoupling, four 100 um squares
Xdec1 VCC GND cap_cmim w=100u l=100u
Xdec2 VCC GND cap_cmim w=100u l=100u
Xdec3 VCC GND cap_cmim w=100u l=100u
Xdec4 VCC GND cap_cmim w=100u l=100u
.ends mimix
