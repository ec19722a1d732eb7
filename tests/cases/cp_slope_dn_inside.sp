* charge slope measurement, DN inside UP
Vsupply vdd 0 0.7
Vup up 0 pulse(0 0.7 1n 5p 5p 95p 4n)
Vupb upb 0 pulse(0.7 0 1n 5p 5p 95p 4n)
Vdn dn 0 pulse(0 0.7 1.04n 5p 5p 25p 4n)
Vdnb dnb 0 pulse(0.7 0 1.04n 5p 5p 25p 4n)
Iup 0 outp pulse(0 75u 1n 5p 5p 95p 4n)
Idn 0 outn pulse(0 75u 1.05n 5p 5p 45p 4n)
Vsensep outp filterp 0
Vsensen outn filtern 0
Rp filterp 0 1k
Rn filtern 0 1k
.options maxstep=1p
.tran 1p 23n
.param first=1n period=4n settled=2 cycles=4 reltol=1e-3 von=0.15
* measurement
.end
