* Dahtex bias
.subckt dahtex_bias EN IBCP PCEIL NCEIL VDD VSS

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
* The pump current is the Vgs of Nvgs over Rref, so Icp times the filter's R does not
* follow the resistor spread. Nvgs is an rvt device near weak inversion, where its Vgs
* moves least with the current, and slow-hot and fast-cold pull it opposite ways.
Nvgs sense vres VSS VSS nmos_rvt l=20n nfin=4 $ sets the reference voltage
Nfollow pref sense vres VSS nmos_slvt l=20n nfin=8 $ wide, for a low gate drive and drain headroom
Rref vres VSS {38k*rscale}
Npref pref pref VDD VDD pmos_slvt l=20n nfin=16 $ diode, slvt and wide to leave the follower its drain headroom
Nfeed sense pref VDD VDD pmos_slvt l=20n nfin=16 $ 1:1 into the Vgs device
Nkicka kicka PCEIL VDD VDD pmos_lvt l=20n nfin=1 $ start-up from the beta multiplier, about 0.5 uA
Nkickb kickb PCEIL kicka VDD pmos_lvt l=20n nfin=1 $ stacked to keep it small
Nkickc kickc PCEIL kickb VDD pmos_lvt l=20n nfin=1 $ stacked to keep it small
Nkickd sense PCEIL kickc VDD pmos_lvt l=20n nfin=1 $ stacked to keep it small
Noffref pref EN VDD VDD pmos_lvt l=20n nfin=2 $ holds the reference off
Noffsense sense ENB VSS VSS nmos_lvt l=20n nfin=2 $ holds the reference off

* pump reference output
* Two high at twice the fins keeps the diode's W/L and raises the output resistance,
* because the pump pin moves from 0.2 to 0.5 V.
Nbcpa bcpa pref VDD VDD pmos_slvt l=20n nfin=32 $ 1:1 with the diode, 10 uA
Nbcpb IBCP pref bcpa VDD pmos_slvt l=20n nfin=32 $ stack for output resistance

Cw_ENB ENB VSS {cwire}
Cw_refa refa VSS {cwire}
Cw_refb refb VSS {cwire}
Cw_degen degen VSS {cwire}
Cw_supa supa VSS {cwire}
Cw_supb supb VSS {cwire}
Cw_supc supc VSS {cwire}
Cw_kick kick VSS {cwire}
Cw_kicken kicken VSS {cwire}
Cw_sense sense VSS {cwire}
Cw_vres vres VSS {cwire}
Cw_pref pref VSS {cwire}
Cw_kicka kicka VSS {cwire}
Cw_kickb kickb VSS {cwire}
Cw_kickc kickc VSS {cwire}
Cw_bcpa bcpa VSS {cwire}
.ends dahtex_bias
