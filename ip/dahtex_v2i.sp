* Dahtex voltage-to-current converter
.subckt dahtex_v2i VCP VCN IRING PFLOOR SETTLE VDD VSS

* floor
* Mirrors the ring reference's summed current off the filtered gate. The upper device is twice
* as wide so that it takes little of the stack's voltage, which leaves Nfloor2 its headroom.
Nfloor1 floormid PFLOOR VDD VDD pmos_lvt l=20n nfin=1200 $ in triode
Nfloor2 IRING PFLOOR floormid VDD pmos_lvt l=20n nfin=600 $ 35 x the diode's current, 0.61 mA at tt

* tail reference
* The tails take their current from the ring reference too, so the pair's current follows the
* bank's capacitors. Their gate is filtered like the floor's, because the diode's noise would
* otherwise reach IRING at five times its own current. SETTLE shorts the filter's resistor.
Nfeed1 feedmid PFLOOR VDD VDD pmos_lvt l=20n nfin=56 $ about 43 uA at tt
Nfeed2 taildio PFLOOR feedmid VDD pmos_lvt l=20n nfin=56 $ second half of the stack
Ntaildio taildio taildio VSS VSS nmos_slvt l=20n nfin=24
Rtail taildio tailgate {2Meg*rscale}
Ctail tailgate VSS {16p*cscale}
Ntailset taildio SETTLE tailgate VSS nmos_lvt l=20n nfin=16 $ both ends near 0.25 V
Ntailp srcp tailgate VSS VSS nmos_slvt l=20n nfin=128 $ 5.3 x the diode, slvt for headroom at ss
Ntailn srcn tailgate VSS VSS nmos_slvt l=20n nfin=128

* pair
* Split tails with the degeneration between the sources, so no DC flows in Rdegen. The VCN side
* only steers the tails' current, and its drain goes to VDD.
Ngmp mirror VCP srcp VSS nmos_slvt l=20n nfin=128 $ wide, so srcp stays high at the top control
Ngmn VDD VCN srcn VSS nmos_slvt l=20n nfin=128
Rdegen srcp srcn {1k*rscale} $ about 0.8 mA/V into IRING at tt

* output mirror
Nmirdio mirror mirror VDD VDD pmos_slvt l=20n nfin=224
Nmirout IRING mirror VDD VDD pmos_slvt l=20n nfin=224 $ 1:1, wide for headroom at 0.43 mA

Cw_floormid floormid VSS {cwire}
Cw_feedmid feedmid VSS {cwire}
Cw_taildio taildio VSS {cwire}
Cw_tailgate tailgate VSS {cwire}
Cw_srcp srcp VSS {cwire}
Cw_srcn srcn VSS {cwire}
Cw_mirror mirror VSS {cwire}
.ends dahtex_v2i
