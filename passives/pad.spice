* Pad capacitance to substrate

* The kit's bondpad model carries no capacitance, so we add an estimate here.
.subckt mimix_pad pad gnd c=50f
C1 pad gnd {c}
.ends mimix_pad
