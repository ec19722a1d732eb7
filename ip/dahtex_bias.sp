* Dahtex bias
.subckt dahtex_bias EN SETTLE IBCP PFLOOR PCEIL NCEIL VDD VSS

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

* falling reference
* A second Vgs over R like the pump reference, with its own resistor and a wide
* Vgs device deep in weak inversion, where its Vgs falls fastest with temperature.
Nvgs2 sense2 vres2 VSS VSS nmos_rvt l=20n nfin=160 $ about 0.06 uA a fin, for a steep Vgs
Nfollow2 pref2 sense2 vres2 VSS nmos_slvt l=20n nfin=8 $ as Nfollow
Rctat vres2 VSS {27.5k*rscale} $ balances the two shares over the bands that serve 5 to 7 GHz
Npref2 pref2 pref2 VDD VDD pmos_slvt l=20n nfin=16 $ as Npref
Nfeed2 sense2 pref2 VDD VDD pmos_slvt l=20n nfin=16 $ as Nfeed
Nkick2a kick2a PCEIL VDD VDD pmos_lvt l=20n nfin=1 $ start-up, about 0.5 uA
Nkick2b kick2b PCEIL kick2a VDD pmos_lvt l=20n nfin=1 $ stacked to keep it small
Nkick2c kick2c PCEIL kick2b VDD pmos_lvt l=20n nfin=1 $ stacked to keep it small
Nkick2d sense2 PCEIL kick2c VDD pmos_lvt l=20n nfin=1 $ stacked to keep it small
Noffref2 pref2 EN VDD VDD pmos_lvt l=20n nfin=2 $ holds the reference off
Noffsense2 sense2 ENB VSS VSS nmos_lvt l=20n nfin=2 $ holds the reference off

* floor reference
* The beta multiplier's current rises with temperature and the one over Rctat falls.
* PMOS copies of both are summed in an NMOS diode. Copies taken from the NMOS gates
* (NCEIL, vres2) sat at other drain voltages and DIBL moved their ratio with supply.
Nptata ptata PCEIL VDD VDD pmos_lvt l=20n nfin=9 $ 9/4 of the beta current, sets the rising share
Nptatb nsum PCEIL ptata VDD pmos_lvt l=20n nfin=9 $ second half of the stack
Nctata ctata pref2 VDD VDD pmos_slvt l=20n nfin=176 $ 5.5 x the loop, sets the falling share
Nctatb nsum pref2 ctata VDD pmos_slvt l=20n nfin=176 $ second half of the stack
Nsuma nsum nsum suma VSS nmos_lvt l=20n nfin=16 $ summing diode, about 5 uA a fin
Nsumb suma nsum VSS VSS nmos_lvt l=20n nfin=16 $ second half of the stack
Nsinka psum nsum sinka VSS nmos_lvt l=20n nfin=16 $ 1:1 with the summing diode
Nsinkb sinka nsum VSS VSS nmos_lvt l=20n nfin=16 $ second half of the stack

* supply trim
* The V2I's two halves see VDD/2 and the mirrors' drains follow VDD, so the ring current
* rises with the supply. This branch takes (VDD - Vgs)/Rtrim out of the summing diode
* to cancel that. Its Vgs falls when hot, so it also steepens the falling share.
Rtrim VDD trimtop {8.2k*rscale} $ sets the trim's slope, about 50 uA at 0.7 V
Ntrimen trimtop EN trim VSS nmos_lvt l=20n nfin=64 $ off while disabled, wide to add little to Rtrim
Ntrim trim trim VSS VSS nmos_lvt l=20n nfin=16 $ diode, wide for a low Vgs
Nsteal nsum trim VSS VSS nmos_lvt l=20n nfin=16 $ 1:1 copy, saturated at the summing diode's Vgs

* floor diode
Npsuma psumb psum VDD VDD pmos_lvt l=20n nfin=12 $ diode of the floor mirror, stacked like it
Npsumb psum psum psumb VDD pmos_lvt l=20n nfin=12 $ second half of the stack

* floor gate filter
* The floor carries most of the ring current, so its gate is filtered near 5 kHz to keep
* the reference noise out of the ring. Above the pole Rfloor's own noise at the gate goes
* as 1/(R C^2), and the cap is sized for that. Rfloor stays at 1 MOhm because the floor
* mirror's gate leakage flows through it and grows when hot.
* The cap goes to VDD to follow supply steps.
Rfloor psum PFLOOR {1Meg*rscale}
Cfloor PFLOOR VDD {32p*cscale} $ keeps Rfloor's share of the ring current noise under a tenth at 1 MHz

* filter bypass
* SETTLE shorts Rfloor while the bias starts. Both ends sit near 0.33 V, so the NMOS
* conducts with its gate at VDD and is held off by a negative Vgs with its gate at VSS.
Nsettle psum SETTLE PFLOOR VSS nmos_lvt l=20n nfin=16 $ 1.2 us to settle at ss against 1.9 us with 4 fins, and little faster wider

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
Cw_sense2 sense2 VSS {cwire}
Cw_vres2 vres2 VSS {cwire}
Cw_pref2 pref2 VSS {cwire}
Cw_kick2a kick2a VSS {cwire}
Cw_kick2b kick2b VSS {cwire}
Cw_kick2c kick2c VSS {cwire}
Cw_ptata ptata VSS {cwire}
Cw_ctata ctata VSS {cwire}
Cw_nsum nsum VSS {cwire}
Cw_suma suma VSS {cwire}
Cw_sinka sinka VSS {cwire}
Cw_psum psum VSS {cwire}
Cw_psumb psumb VSS {cwire}
Cw_trim trim VSS {cwire}
Cw_trimtop trimtop VSS {cwire}
.ends dahtex_bias
