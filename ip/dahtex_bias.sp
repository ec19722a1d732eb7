* Dahtex bias
.subckt dahtex_bias EN IBCP PFLOOR PCEIL NCEIL VDD VSS

* enable
Nenp ENB EN VDD VDD pmos_lvt l=20n nfin=1 $ logic only
Nenn ENB EN VSS VSS nmos_lvt l=20n nfin=1 $ logic only
Noffp PCEIL EN VDD VDD pmos_lvt l=20n nfin=2 $ holds the mirror off, leakage only
Noffn NCEIL ENB VSS VSS nmos_lvt l=20n nfin=2 $ holds the mirror off, leakage only

* beta multiplier
Nref1a refa PCEIL VDD VDD pmos_lvt l=20n nfin=4 $ stacked for 40 nm
Nref1b NCEIL PCEIL refa VDD pmos_lvt l=20n nfin=4 $ second half of the stack
Nref2a refb PCEIL VDD VDD pmos_lvt l=20n nfin=4 $ matched to the left branch
Nref2b PCEIL PCEIL refb VDD pmos_lvt l=20n nfin=4 $ second half of the stack
Nbeta1 NCEIL NCEIL VSS VSS nmos_lvt l=20n nfin=4 $ unit side of the 1:4 pair
Nbeta2 PCEIL NCEIL degen VSS nmos_lvt l=20n nfin=16 $ four times the unit, sets the delta Vgs
Rdegen degen VSS {5.4k*rscale}

* start-up
Nsup1 supa NCEIL VDD VDD pmos_rvt l=20n nfin=1 $ weak pull-up, stacked four high
Nsup2 supb NCEIL supa VDD pmos_rvt l=20n nfin=1 $ weak pull-up
Nsup3 supc NCEIL supb VDD pmos_rvt l=20n nfin=1 $ weak pull-up
Nsup4 kick NCEIL supc VDD pmos_rvt l=20n nfin=1 $ weak pull-up
Nsdn kick NCEIL VSS VSS nmos_lvt l=20n nfin=4 $ beats the weak pull-up once the core runs
Nkick PCEIL kick kicken VSS nmos_lvt l=20n nfin=1 $ small, only has to pull a gate
Nkicken kicken EN VSS VSS nmos_lvt l=20n nfin=1 $ no kick while disabled

* pump reference
* Four high at twice the fins keeps the core's W/L and doubles the output resistance,
* because the pump pin moves from 0.2 to 0.5 V.
Nbcpa bcpa PCEIL VDD VDD pmos_lvt l=20n nfin=8 $ 1:1 with the core, 10 uA
Nbcpb bcpb PCEIL bcpa VDD pmos_lvt l=20n nfin=8 $ stack for output resistance
Nbcpc bcpc PCEIL bcpb VDD pmos_lvt l=20n nfin=8 $ stack for output resistance
Nbcpd IBCP PCEIL bcpc VDD pmos_lvt l=20n nfin=8 $ stack for output resistance

* floor gate filter
* The floor carries most of the ring current, so its gate is filtered near 40 kHz to keep
* the reference noise out of the ring. The cap goes to VDD to follow supply steps.
Rfloor PCEIL PFLOOR {1Meg*rscale}
Cfloor PFLOOR VDD {4p*cscale}

Cw_ENB ENB VSS {cwire}
Cw_refa refa VSS {cwire}
Cw_refb refb VSS {cwire}
Cw_degen degen VSS {cwire}
Cw_supa supa VSS {cwire}
Cw_supb supb VSS {cwire}
Cw_supc supc VSS {cwire}
Cw_kick kick VSS {cwire}
Cw_kicken kicken VSS {cwire}
Cw_bcpa bcpa VSS {cwire}
Cw_bcpb bcpb VSS {cwire}
Cw_bcpc bcpc VSS {cwire}
.ends dahtex_bias
