* Dahtex ring reference
.subckt dahtex_ringref REF EN SETTLE PCEIL PFLOOR VDD VSS
+ crise=435f cfall=145.5f ctrim=218f rrise=276k rfall=825k rtrim=57k nrise=5 nfall=117 ntrim=16 nvgs=18

* enable
Nenp ENB EN VDD VDD pmos_lvt l=20n nfin=1
Nenn ENB EN VSS VSS nmos_lvt l=20n nfin=1

* clock phases
* Two non-overlapping phases from REF. Each phase's NOR waits for the other's buffered
* output to fall, so no switch pair conducts at once.
Nrefp REFB REF VDD VDD pmos_lvt l=20n nfin=1
Nrefn REFB REF VSS VSS nmos_lvt l=20n nfin=1
Nnor1pa nor1a REFB VDD VDD pmos_lvt l=20n nfin=2
Nnor1pb nor1 PHI2 nor1a VDD pmos_lvt l=20n nfin=2
Nnor1na nor1 REFB VSS VSS nmos_lvt l=20n nfin=1
Nnor1nb nor1 PHI2 VSS VSS nmos_lvt l=20n nfin=1
Nnor2pa nor2a REF VDD VDD pmos_lvt l=20n nfin=2
Nnor2pb nor2 PHI1 nor2a VDD pmos_lvt l=20n nfin=2
Nnor2na nor2 REF VSS VSS nmos_lvt l=20n nfin=1
Nnor2nb nor2 PHI1 VSS VSS nmos_lvt l=20n nfin=1
Nbuf1ap PHI1B nor1 VDD VDD pmos_lvt l=20n nfin=2
Nbuf1an PHI1B nor1 VSS VSS nmos_lvt l=20n nfin=2
Nbuf1bp PHI1 PHI1B VDD VDD pmos_lvt l=20n nfin=6
Nbuf1bn PHI1 PHI1B VSS VSS nmos_lvt l=20n nfin=6
Nbuf2ap PHI2B nor2 VDD VDD pmos_lvt l=20n nfin=2
Nbuf2an PHI2B nor2 VSS VSS nmos_lvt l=20n nfin=2
Nbuf2bp PHI2 PHI2B VDD VDD pmos_lvt l=20n nfin=6
Nbuf2bn PHI2 PHI2B VSS VSS nmos_lvt l=20n nfin=6

* rising reference
* A beta multiplier in weak inversion, so its current is n Vt ln(4) over the switched
* capacitor's resistance, proportional to absolute temperature and to the capacitor.
Nrisea risea rgate VDD VDD pmos_lvt l=20n nfin=8 $ stacked for 40 nm
Nriseb rdio rgate risea VDD pmos_lvt l=20n nfin=8
Nrisec risec rgate VDD VDD pmos_lvt l=20n nfin=8
Nrised rgate rgate risec VDD pmos_lvt l=20n nfin=8
Nrise1 rdio rdio VSS VSS nmos_lvt l=20n nfin=16 $ about 0.4 uA a fin
Nrise2 rgate rdio rdeg VSS nmos_lvt l=20n nfin=64
Chrise rdeg VSS {20p*cscale} $ holds the ripple near 5% of the node
Rrise rdeg VSS {rrise*rscale} $ keeps the core running without REF
Crise rtop VSS {crise*cscale}
Nsrise1 rdeg PHI1 rtop VSS nmos_lvt l=20n nfin=32
Nsrise2 rtop PHI2 VSS VSS nmos_lvt l=20n nfin=32
Nrkicka rkicka PCEIL VDD VDD pmos_lvt l=20n nfin=1 $ start-up, about 0.5 uA
Nrkickb rkickb PCEIL rkicka VDD pmos_lvt l=20n nfin=1
Nrkickc rkickc PCEIL rkickb VDD pmos_lvt l=20n nfin=1
Nrkickd rdio PCEIL rkickc VDD pmos_lvt l=20n nfin=1
Nroff rgate EN VDD VDD pmos_lvt l=20n nfin=2 $ holds the core off
Nroffn rdio ENB VSS VSS nmos_lvt l=20n nfin=2

* falling reference
* The Vgs of a wide device deep in weak inversion over the switched capacitor.
Nvgs sense vres VSS VSS nmos_rvt l=20n nfin={nvgs} $ deep in weak inversion, for a steep Vgs
Nfollow fpref sense vres VSS nmos_slvt l=20n nfin=8
Chfall vres VSS {5p*cscale}
Rfall vres VSS {rfall*rscale} $ keeps the core running without REF
Cfall ftop VSS {cfall*cscale}
Nsfall1 vres PHI1 ftop VSS nmos_lvt l=20n nfin=8
Nsfall2 ftop PHI2 VSS VSS nmos_lvt l=20n nfin=8
Nfpref fpref fpref VDD VDD pmos_slvt l=20n nfin=16
Nffeed sense fpref VDD VDD pmos_slvt l=20n nfin=16
Nfkicka fkicka PCEIL VDD VDD pmos_lvt l=20n nfin=1 $ start-up, about 0.5 uA
Nfkickb fkickb PCEIL fkicka VDD pmos_lvt l=20n nfin=1
Nfkickc fkickc PCEIL fkickb VDD pmos_lvt l=20n nfin=1
Nfkickd sense PCEIL fkickc VDD pmos_lvt l=20n nfin=1
Nfoff fpref EN VDD VDD pmos_lvt l=20n nfin=2 $ holds the core off
Nfoffn sense ENB VSS VSS nmos_lvt l=20n nfin=2

* sum
Nprisea prisea rgate VDD VDD pmos_lvt l=20n nfin={nrise}
Npriseb nsum rgate prisea VDD pmos_lvt l=20n nfin={nrise}
Npfalla pfalla fpref VDD VDD pmos_slvt l=20n nfin={nfall}
Npfallb nsum fpref pfalla VDD pmos_slvt l=20n nfin={nfall}
Nsuma nsum nsum suma VSS nmos_lvt l=20n nfin=16
Nsumb suma nsum VSS VSS nmos_lvt l=20n nfin=16
Nsinka psum nsum sinka VSS nmos_lvt l=20n nfin=16
Nsinkb sinka nsum VSS VSS nmos_lvt l=20n nfin=16

* supply trim
* (VDD - Vgs) over the switched capacitor leaves the summing diode, which cancels the
* V2I's rise with the supply.
Chtrim trimtop VSS {5p*cscale}
Rtrim VDD trimtop {rtrim*rscale} $ keeps a trim without REF
Ctrim ttop VSS {ctrim*cscale}
Nstrim1 ttop PHI1B VDD VDD pmos_lvt l=20n nfin=16
Nstrim2 ttop PHI2 trimtop VSS nmos_lvt l=20n nfin=16
Ntrimen trimtop EN trim VSS nmos_lvt l=20n nfin=64 $ off while disabled
Ntrim trim trim VSS VSS nmos_lvt l=20n nfin={ntrim}
Nsteal nsum trim VSS VSS nmos_lvt l=20n nfin={ntrim}

* floor diode
Npsuma psumb psum VDD VDD pmos_lvt l=20n nfin=12
Npsumb psum psum psumb VDD pmos_lvt l=20n nfin=12

* floor gate filter
* The floor carries most of the ring current, so its gate is filtered near 5 kHz.
* Rfloor stays at 1 MOhm because the floor mirror's gate leakage grows when hot.
Rfloor psum PFLOOR {1Meg*rscale}
Cfloor PFLOOR VDD {32p*cscale}

* filter bypass
* SETTLE shorts Rfloor while the bias starts. Both ends sit near 0.33 V, so the NMOS
* conducts with its gate at VDD and is held off by a negative Vgs with its gate at VSS.
Nsettle psum SETTLE PFLOOR VSS nmos_lvt l=20n nfin=16

Cw_ENB ENB VSS {cwire}
Cw_REFB REFB VSS {cwire}
Cw_nor1a nor1a VSS {cwire}
Cw_nor1 nor1 VSS {cwire}
Cw_nor2a nor2a VSS {cwire}
Cw_nor2 nor2 VSS {cwire}
Cw_PHI1B PHI1B VSS {cwire}
Cw_PHI1 PHI1 VSS {cwire}
Cw_PHI2B PHI2B VSS {cwire}
Cw_PHI2 PHI2 VSS {cwire}
Cw_risea risea VSS {cwire}
Cw_risec risec VSS {cwire}
Cw_rdio rdio VSS {cwire}
Cw_rgate rgate VSS {cwire}
Cw_rdeg rdeg VSS {cwire}
Cw_rtop rtop VSS {cwire}
Cw_rkicka rkicka VSS {cwire}
Cw_rkickb rkickb VSS {cwire}
Cw_rkickc rkickc VSS {cwire}
Cw_sense sense VSS {cwire}
Cw_vres vres VSS {cwire}
Cw_ftop ftop VSS {cwire}
Cw_fpref fpref VSS {cwire}
Cw_fkicka fkicka VSS {cwire}
Cw_fkickb fkickb VSS {cwire}
Cw_fkickc fkickc VSS {cwire}
Cw_prisea prisea VSS {cwire}
Cw_pfalla pfalla VSS {cwire}
Cw_nsum nsum VSS {cwire}
Cw_suma suma VSS {cwire}
Cw_sinka sinka VSS {cwire}
Cw_trimtop trimtop VSS {cwire}
Cw_ttop ttop VSS {cwire}
Cw_trim trim VSS {cwire}
Cw_psum psum VSS {cwire}
Cw_psumb psumb VSS {cwire}
.ends dahtex_ringref

* averaged view
* For decks that cannot switch (.op, .noise, and transients from an operating point far shorter
* than the reference's settling). Each switched capacitor is a resistor of 1/(C f_REF), whose
* 4kT/R equals the capacitor's folded kT/C noise at low offsets. refnoise=0 makes them noiseless.
.subckt dahtex_ringref_mean REF EN SETTLE PCEIL PFLOOR VDD VSS
+ fref=250meg crise=435f cfall=145.5f ctrim=218f rrise=276k rfall=825k rtrim=57k nrise=5 nfall=117 ntrim=16 nvgs=18
+ refnoise=1

* enable
Nenp ENB EN VDD VDD pmos_lvt l=20n nfin=1
Nenn ENB EN VSS VSS nmos_lvt l=20n nfin=1

* rising reference
* A beta multiplier in weak inversion, so its current is n Vt ln(4) over the switched
* capacitor's resistance, proportional to absolute temperature and to the capacitor.
Nrisea risea rgate VDD VDD pmos_lvt l=20n nfin=8 $ stacked for 40 nm
Nriseb rdio rgate risea VDD pmos_lvt l=20n nfin=8
Nrisec risec rgate VDD VDD pmos_lvt l=20n nfin=8
Nrised rgate rgate risec VDD pmos_lvt l=20n nfin=8
Nrise1 rdio rdio VSS VSS nmos_lvt l=20n nfin=16 $ about 0.4 uA a fin
Nrise2 rgate rdio rdeg VSS nmos_lvt l=20n nfin=64
Chrise rdeg VSS {20p*cscale} $ holds the ripple near 5% of the node
Rrise rdeg VSS {rrise*rscale} $ keeps the core running without REF
Rrisesc rdeg VSS {1/(crise*cscale*fref)} noisy={refnoise}
Nrkicka rkicka PCEIL VDD VDD pmos_lvt l=20n nfin=1 $ start-up, about 0.5 uA
Nrkickb rkickb PCEIL rkicka VDD pmos_lvt l=20n nfin=1
Nrkickc rkickc PCEIL rkickb VDD pmos_lvt l=20n nfin=1
Nrkickd rdio PCEIL rkickc VDD pmos_lvt l=20n nfin=1
Nroff rgate EN VDD VDD pmos_lvt l=20n nfin=2 $ holds the core off
Nroffn rdio ENB VSS VSS nmos_lvt l=20n nfin=2

* falling reference
* The Vgs of a wide device deep in weak inversion over the switched capacitor.
Nvgs sense vres VSS VSS nmos_rvt l=20n nfin={nvgs} $ deep in weak inversion, for a steep Vgs
Nfollow fpref sense vres VSS nmos_slvt l=20n nfin=8
Chfall vres VSS {5p*cscale}
Rfall vres VSS {rfall*rscale} $ keeps the core running without REF
Rfallsc vres VSS {1/(cfall*cscale*fref)} noisy={refnoise}
Nfpref fpref fpref VDD VDD pmos_slvt l=20n nfin=16
Nffeed sense fpref VDD VDD pmos_slvt l=20n nfin=16
Nfkicka fkicka PCEIL VDD VDD pmos_lvt l=20n nfin=1 $ start-up, about 0.5 uA
Nfkickb fkickb PCEIL fkicka VDD pmos_lvt l=20n nfin=1
Nfkickc fkickc PCEIL fkickb VDD pmos_lvt l=20n nfin=1
Nfkickd sense PCEIL fkickc VDD pmos_lvt l=20n nfin=1
Nfoff fpref EN VDD VDD pmos_lvt l=20n nfin=2 $ holds the core off
Nfoffn sense ENB VSS VSS nmos_lvt l=20n nfin=2

* sum
Nprisea prisea rgate VDD VDD pmos_lvt l=20n nfin={nrise}
Npriseb nsum rgate prisea VDD pmos_lvt l=20n nfin={nrise}
Npfalla pfalla fpref VDD VDD pmos_slvt l=20n nfin={nfall}
Npfallb nsum fpref pfalla VDD pmos_slvt l=20n nfin={nfall}
Nsuma nsum nsum suma VSS nmos_lvt l=20n nfin=16
Nsumb suma nsum VSS VSS nmos_lvt l=20n nfin=16
Nsinka psum nsum sinka VSS nmos_lvt l=20n nfin=16
Nsinkb sinka nsum VSS VSS nmos_lvt l=20n nfin=16

* supply trim
* (VDD - Vgs) over the switched capacitor leaves the summing diode, which cancels the
* V2I's rise with the supply.
Chtrim trimtop VSS {5p*cscale}
Rtrim VDD trimtop {rtrim*rscale} $ keeps a trim without REF
Rtrimsc VDD trimtop {1/(ctrim*cscale*fref)} noisy={refnoise}
Ntrimen trimtop EN trim VSS nmos_lvt l=20n nfin=64 $ off while disabled
Ntrim trim trim VSS VSS nmos_lvt l=20n nfin={ntrim}
Nsteal nsum trim VSS VSS nmos_lvt l=20n nfin={ntrim}

* floor diode
Npsuma psumb psum VDD VDD pmos_lvt l=20n nfin=12
Npsumb psum psum psumb VDD pmos_lvt l=20n nfin=12

* floor gate filter
* The floor carries most of the ring current, so its gate is filtered near 5 kHz.
* Rfloor stays at 1 MOhm because the floor mirror's gate leakage grows when hot.
Rfloor psum PFLOOR {1Meg*rscale}
Cfloor PFLOOR VDD {32p*cscale}

* filter bypass
* SETTLE shorts Rfloor while the bias starts. Both ends sit near 0.33 V, so the NMOS
* conducts with its gate at VDD and is held off by a negative Vgs with its gate at VSS.
Nsettle psum SETTLE PFLOOR VSS nmos_lvt l=20n nfin=16

Cw_ENB ENB VSS {cwire}
Cw_risea risea VSS {cwire}
Cw_risec risec VSS {cwire}
Cw_rdio rdio VSS {cwire}
Cw_rgate rgate VSS {cwire}
Cw_rdeg rdeg VSS {cwire}
Cw_rkicka rkicka VSS {cwire}
Cw_rkickb rkickb VSS {cwire}
Cw_rkickc rkickc VSS {cwire}
Cw_sense sense VSS {cwire}
Cw_vres vres VSS {cwire}
Cw_fpref fpref VSS {cwire}
Cw_fkicka fkicka VSS {cwire}
Cw_fkickb fkickb VSS {cwire}
Cw_fkickc fkickc VSS {cwire}
Cw_prisea prisea VSS {cwire}
Cw_pfalla pfalla VSS {cwire}
Cw_nsum nsum VSS {cwire}
Cw_suma suma VSS {cwire}
Cw_sinka sinka VSS {cwire}
Cw_trimtop trimtop VSS {cwire}
Cw_trim trim VSS {cwire}
Cw_psum psum VSS {cwire}
Cw_psumb psumb VSS {cwire}
.ends dahtex_ringref_mean
