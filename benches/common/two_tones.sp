* RF at 17.20 and 17.28 GHz, pin_dbm available each (-40 dBm unless the bench sets it), from 2 x 50 ohm
.param pin_dbm = -40
.param vtone = {sqrt(8*100*1e-3*pwr(10, pin_dbm/10))/2}
Vrfp1 rfp_e1 0 sin(0 {vtone} 17.2g)
Vrfp2 rfp_e rfp_e1 sin(0 {vtone} 17.28g)
Vrfn1 rfn_e1 0 sin(0 {-vtone} 17.2g)
Vrfn2 rfn_e rfn_e1 sin(0 {-vtone} 17.28g)
Rsp rfp_e rfp_src 50
Rsn rfn_e rfn_src 50
