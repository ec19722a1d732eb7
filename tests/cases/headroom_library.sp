* two cells of the ring domain, cut down, for the headroom's device list
.subckt dahtex_v2i VCP VCN IRING PFLOOR SETTLE VDD VSS
Nfloor1 floormid PFLOOR VDD VDD pmos_lvt l=20n nfin=12
Nfloor2 IRING PFLOOR floormid VDD pmos_lvt l=20n
+ nfin=6
Ntailp srcp tailgate VSS VSS nmos_slvt l=20n nfin=12
Rdegen srcp srcn 1k
.ends dahtex_v2i
.subckt dahtex_ringref_mean REF EN SETTLE PCEIL PFLOOR VDD VSS
+ fref=250meg
Npsuma psumb psum VDD VDD pmos_lvt l=20n nfin=24
.ends dahtex_ringref_mean
.subckt dahtex_ring IRING RINGOUT VDD VSS
Npup1 RINGOUT IRING VDD VDD pmos_slvt l=20n nfin=3
.ends dahtex_ring
