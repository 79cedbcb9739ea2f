* RF pins: bond wire and pad on each side
Xbwp rfp_src rfp mimix_bondwire
Xbwn rfn_src rfn mimix_bondwire
Xpadp rfp 0 mimix_pad
Xpadn rfn 0 mimix_pad
