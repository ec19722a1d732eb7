* pump edge measurement with 100 nA leaking into OUTP
.param vdiff=0 offset=0
.param first=20p period=4n window=200p tail=50p lock=0.25 skew=20p slope=1
Vsupply vdd 0 0.7
Vup up 0 pulse(0 0.7 120p 1p 1p {max(0, 5e-12+offset)+29e-12} 4n)
Vdn dn 0 pulse(0 0.7 {125e-12+offset} 1p 1p {max(0, -5e-12-offset)+29e-12} 4n)
Iup 0 outp pulse(0 75u 120p 1p 1p {max(0, 5e-12+offset)+29e-12} 4n)
Idn 0 outn pulse(0 75u {125e-12+offset} 1p 1p {max(0, -5e-12-offset)+29e-12} 4n)
Ileak 0 outp 100n
Vsensep outp filterp 0
Vsensen outn filtern 0
Rp filterp 0 1k
Rn filtern 0 1k
.options maxstep=1p
* measurement
.end
