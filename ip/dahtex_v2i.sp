* Dahtex voltage-to-current converter
.subckt dahtex_v2i VCP VCN IRING PFLOOR PCEIL NCEIL VDD VSS

* floor
* Mirrors the ring reference's summed current off the filtered gate, stacked like its diode.
Nfloor1 floormid PFLOOR VDD VDD pmos_lvt l=20n nfin=420 $ 35 x the diode's 12 fins, about 1.1 mA
Nfloor2 IRING PFLOOR floormid VDD pmos_lvt l=20n nfin=420 $ second half of the stack

* PMOS half, driven by VCN
Npceil ptop PCEIL VDD VDD pmos_lvt l=20n nfin=84 $ ceiling, 3.5 x with the ring, in triode over the control range
Rpdegen ptop psrc {343*rscale}
Npgm IRING VCN psrc VDD pmos_slvt l=20n nfin=42 $ slvt for headroom at 0.665 V, about +-77 uA

* NMOS half, driven by VCP
Nngm nmirror VCP nsrc VSS nmos_lvt l=20n nfin=42 $ with 343 Ohm, about +-77 uA over +-0.125 V
Rndegen nsrc nlimit {343*rscale}
Nnceil nlimit NCEIL VSS VSS nmos_lvt l=20n nfin=84 $ ceiling, 3.5 x with the ring, in triode over the control range
Nmirdio nmirror nmirror VDD VDD pmos_slvt l=20n nfin=56 $ diode of the 1:1 mirror
Nmirout IRING nmirror VDD VDD pmos_slvt l=20n nfin=56 $ adds the NMOS half into IRING, wide for headroom

Cw_floormid floormid VSS {cwire}
Cw_ptop ptop VSS {cwire}
Cw_psrc psrc VSS {cwire}
Cw_nmirror nmirror VSS {cwire}
Cw_nsrc nsrc VSS {cwire}
Cw_nlimit nlimit VSS {cwire}
.ends dahtex_v2i
