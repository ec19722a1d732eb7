* the negative side twice as strong as the positive
.param cm=0 cscale=1
.param first=20p period=4n cycles=4 offset=0.05 step=100p
Ip 0 outp {-50n-10u*cm}
In 0 outn {-50n-20u*cm}
Vsensep outp filterp 0
Vsensen outn filtern 0
Rp filterp 0 1k
Rn filtern 0 1k
* measurement
.end
