* Dahtex ring oscillator
.subckt dahtex_ring IRING BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 RINGOUT VDD VSS
xstage1 R3 RINGOUT IRING BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 VDD VSS dahtex_ring_stage
xstage2 RINGOUT R2 IRING BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 VDD VSS dahtex_ring_stage
xstage3 R2 R3 IRING BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 VDD VSS dahtex_ring_stage

* output buffer dummies
* RINGOUT carries the buffer's 2 fF coupling cap in series with its first gates, which an AC
* run (tt, prescaler on PRE_IN) put at 0.34 fF from 3.5 to 6 GHz. The other two nodes get
* that load to keep the three stage delays equal.
Cdummy2 R2 VSS 0.34f
Cdummy3 R3 VSS 0.34f

* supply decoupling
Cdecouple IRING VSS {700f*cscale}

Cw_R2 R2 VSS {cwire}
Cw_R3 R3 VSS {cwire}
.ends dahtex_ring

.subckt dahtex_ring_stage IN OUT IRING BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 VDD VSS

* starved inverter
* Every device is two in series (40 nm) for lower flicker noise. The ring current's noise
* budget sets its size: the stages, their loads and the V2I are twice the width that the
* frequency alone needs, at the same current density, so IRING stays near 0.39 V.
Npup1 OUT IN pmid VDD pmos_slvt l=20n nfin=672 $ 40 nm stack, sets V(IRING) with the pull-down
Npup2 pmid IN IRING VDD pmos_slvt l=20n nfin=672 $ 40 nm stack
Npdn1 OUT IN nmid VSS nmos_slvt l=20n nfin=672 $ 40 nm stack, matched to the pull-up
Npdn2 nmid IN VSS VSS nmos_slvt l=20n nfin=672 $ 40 nm stack

* fixed load
Cfixed OUT VSS {20f*cscale}

* band capacitors
* Switch fins follow the bit weight, four a unit, so every bit sees the same RC.
Cbank0 OUT bank0 {3.75f*cscale}
Nsw0 bank0 BAND0 VSS VSS nmos_lvt l=20n nfin=4 $ weight 1
Cbank1 OUT bank1 {7.5f*cscale}
Nsw1 bank1 BAND1 VSS VSS nmos_lvt l=20n nfin=8 $ weight 2
Cbank2 OUT bank2 {15f*cscale}
Nsw2 bank2 BAND2 VSS VSS nmos_lvt l=20n nfin=16 $ weight 4
Cbank3 OUT bank3 {30f*cscale}
Nsw3 bank3 BAND3 VSS VSS nmos_lvt l=20n nfin=32 $ weight 8
Cbank4 OUT bank4 {60f*cscale}
Nsw4 bank4 BAND4 VSS VSS nmos_lvt l=20n nfin=64 $ weight 16
Cbank5 OUT bank5 {120f*cscale}
Nsw5 bank5 BAND5 VSS VSS nmos_lvt l=20n nfin=128 $ weight 32

Cw_pmid pmid VSS {cwire}
Cw_nmid nmid VSS {cwire}
Cw_bank0 bank0 VSS {cwire}
Cw_bank1 bank1 VSS {cwire}
Cw_bank2 bank2 VSS {cwire}
Cw_bank3 bank3 VSS {cwire}
Cw_bank4 bank4 VSS {cwire}
Cw_bank5 bank5 VSS {cwire}
.ends dahtex_ring_stage
