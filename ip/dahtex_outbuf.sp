* Dahtex output buffer
.subckt dahtex_outbuf RINGOUT CLKOUT PRE_IN VDD VSS

* AC-coupled first stage
* The ring swings only 0 to V(IRING), so the first inverter is coupled through a
* small cap and biased at its own trip point by the feedback resistor.
Ccouple RINGOUT sense {2f*cscale}
Rselfbias first sense {1Meg*rscale}
Nin1p first sense VDD VDD pmos_lvt l=20n nfin=2 $ smallest that keeps the ring load near 2 fF
Nin1n first sense VSS VSS nmos_lvt l=20n nfin=2 $ matched to the PMOS

* restore
Nin2p second first VDD VDD pmos_lvt l=20n nfin=4 $ fan-out of two
Nin2n second first VSS VSS nmos_lvt l=20n nfin=4 $ fan-out of two

* prescaler tap
Npre_p PRE_IN second VDD VDD pmos_lvt l=20n nfin=4 $ 1.5 fF input load of the TSPC stage
Npre_n PRE_IN second VSS VSS nmos_lvt l=20n nfin=4 $ matched to the PMOS

* clock output
Nin3p third second VDD VDD pmos_lvt l=20n nfin=6 $ taper toward the load
Nin3n third second VSS VSS nmos_lvt l=20n nfin=6 $ taper toward the load
Nin4p CLKOUT third VDD VDD pmos_lvt l=20n nfin=16 $ sized for the 20 fF load
Nin4n CLKOUT third VSS VSS nmos_lvt l=20n nfin=16 $ sized for the 20 fF load

Cw_sense sense VSS {cwire}
Cw_first first VSS {cwire}
Cw_second second VSS {cwire}
Cw_third third VSS {cwire}
.ends dahtex_outbuf
