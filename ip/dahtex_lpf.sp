* Dahtex loop filter
.subckt dahtex_lpf OUTP OUTN VDD VSS

* positive side
R1p OUTP zerop {4.2k*rscale}
C1p zerop VSS {32p*cscale}
C2p OUTP VSS {0.4p*cscale}
Cw_zerop zerop VSS {cwire}

* negative side
R1n OUTN zeron {4.2k*rscale}
C1n zeron VSS {32p*cscale}
C2n OUTN VSS {0.4p*cscale}
Cw_zeron zeron VSS {cwire}

.ends dahtex_lpf
