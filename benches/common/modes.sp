* Mode pins through 1 kohm
* ENBL high and HLIN low unless the run sets enbl or hlin
.param enbl = 1
.param hlin = 0
Venbl enbl_src 0 {enbl*vdd}
Renbl enbl_src enbl 1k
Vhlin hlin_src 0 {hlin*vdd}
Rhlin hlin_src hlin 1k
