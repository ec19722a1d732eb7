* ring cell, cut down, for the decoupling capacitor
.subckt dahtex_ring IRING BAND0 RINGOUT VDD VSS
Cdummy2 R2 VSS 0.34f
Cdecouple IRING VSS {350f*cscale}
Cw_R2 R2 VSS {cwire}
.ends dahtex_ring
.subckt dahtex_ring_stage IN OUT IRING VDD VSS
Cfixed OUT VSS {10f*cscale}
.ends dahtex_ring_stage
