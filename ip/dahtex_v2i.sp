* Dahtex voltage-to-current converter
.subckt dahtex_v2i VCP VCN IRING PFLOOR PCEIL NCEIL VDD VSS

* floor
* Mirrors 34 times the 10 uA reference off the filtered gate, stacked like the reference.
Nfloor1 floormid PFLOOR VDD VDD pmos_lvt l=20n nfin=136 $ 34 x the reference's 4 fins
Nfloor2 IRING PFLOOR floormid VDD pmos_lvt l=20n nfin=136 $ second half of the stack

* PMOS half, driven by VCN
Npceil ptop PCEIL VDD VDD pmos_lvt l=20n nfin=24 $ ceiling, in triode over the control range
Rpdegen ptop psrc {1.2k*rscale}
Npgm IRING VCN psrc VDD pmos_slvt l=20n nfin=12 $ slvt for headroom at 0.665 V, about +-22 uA

* NMOS half, driven by VCP
Nngm nmirror VCP nsrc VSS nmos_lvt l=20n nfin=12 $ with 1.2k, about +-22 uA over +-0.125 V
Rndegen nsrc nlimit {1.2k*rscale}
Nnceil nlimit NCEIL VSS VSS nmos_lvt l=20n nfin=24 $ ceiling, in triode over the control range
Nmirdio nmirror nmirror VDD VDD pmos_slvt l=20n nfin=8 $ diode of the 1:1 mirror
Nmirout IRING nmirror VDD VDD pmos_slvt l=20n nfin=8 $ adds the NMOS half into IRING

Cw_floormid floormid VSS {cwire}
Cw_ptop ptop VSS {cwire}
Cw_psrc psrc VSS {cwire}
Cw_nmirror nmirror VSS {cwire}
Cw_nsrc nsrc VSS {cwire}
Cw_nlimit nlimit VSS {cwire}
.ends dahtex_v2i
