* Supply through its bond wire and pad
Vvcc vsup 0 {vdd}
Xbwv vsup vcc mimix_bondwire
Xpadv vcc 0 mimix_pad
