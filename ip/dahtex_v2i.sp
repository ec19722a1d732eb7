* Dahtex voltage-to-current converter
.subckt dahtex_v2i VCP VCN IRING PFLOOR SETTLE VDD VSS

* floor
* Mirrors the ring reference's summed current off the filtered gate. The upper device is twice
* as wide so that it takes little of the stack's voltage, which leaves Nfloor2 its headroom.
Nfloor1 floormid PFLOOR VDD VDD pmos_lvt l=20n nfin=2400 $ in triode
Nfloor2 IRING PFLOOR floormid VDD pmos_lvt l=20n nfin=1200 $ 35 x the diode's current, 1.2 mA at tt

* tail reference
* The tails take their current from the ring reference too, so the pair's current follows the
* bank's capacitors. Their gate is filtered like the floor's, because the diode's noise would
* otherwise reach IRING at five times its own current. SETTLE shorts the filter's resistor.
Nfeed1 feedmid PFLOOR VDD VDD pmos_lvt l=20n nfin=112 $ about 86 uA at tt
Nfeed2 taildio PFLOOR feedmid VDD pmos_lvt l=20n nfin=112 $ second half of the stack
Ntaildio taildio taildio VSS VSS nmos_slvt l=20n nfin=48
Rtail taildio tailgate {1Meg*rscale}
Ctail tailgate VSS {32p*cscale}
Ntailset taildio SETTLE tailgate VSS nmos_lvt l=20n nfin=32 $ both ends near 0.25 V
Ntailp srcp tailgate VSS VSS nmos_slvt l=20n nfin=256 $ 5.3 x the diode, slvt for headroom at ss
Ntailn srcn tailgate VSS VSS nmos_slvt l=20n nfin=256

* pair
* Split tails with the degeneration between the sources, so no DC flows in Rdegen. The VCN side
* only steers the tails' current, and its drain goes to VDD.
Ngmp mirror VCP srcp VSS nmos_slvt l=20n nfin=256 $ wide, so srcp stays high at the top control
Ngmn VDD VCN srcn VSS nmos_slvt l=20n nfin=256
Rdegen srcp srcn {500*rscale} $ about 1.6 mA/V into IRING at tt

* output mirror
Nmirdio mirror mirror VDD VDD pmos_slvt l=20n nfin=448
Nmirout IRING mirror VDD VDD pmos_slvt l=20n nfin=448 $ 1:1, wide for headroom at 0.86 mA

Cw_floormid floormid VSS {cwire}
Cw_feedmid feedmid VSS {cwire}
Cw_taildio taildio VSS {cwire}
Cw_tailgate tailgate VSS {cwire}
Cw_srcp srcp VSS {cwire}
Cw_srcn srcn VSS {cwire}
Cw_mirror mirror VSS {cwire}
.ends dahtex_v2i
