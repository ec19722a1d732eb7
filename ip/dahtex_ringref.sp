* Dahtex ring reference
.subckt dahtex_ringref REF EN SETTLE PCEIL PFLOOR VDD VSS
+ cfall=96f ctrim=157f rfall=267k rtrim=5.7Meg nfall=133 ntrim=8 nvgs=7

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

* falling reference
* The Vgs of Nvgs over the switched capacitor. Its density sets how fast the Vgs falls when
* hot, which with the trim balances the ring's temperature drift. Nvgs is lvt and the follower
* runs in weak inversion, so that Nffeed and Nfollow keep 50 mV above Vdsat at -40 C on a rail
* 20 mV below 0.665 V. With an rvt Nvgs and an 8-fin follower both were in triode there.
Nvgs sense vres VSS VSS nmos_lvt l=20n nfin={nvgs}
Nfollow fpref sense vres VSS nmos_slvt l=20n nfin=112
Rfall vres VSS {rfall*rscale} $ 15% of the core's conductance, which keeps it running without REF
Cfall ftop VSS {cfall*cscale}
Nsfall1 vres PHI1 ftop VSS nmos_lvt l=20n nfin=8
Nsfall2 ftop PHI2 VSS VSS nmos_lvt l=20n nfin=8
* The hold cap keeps vres steady while the capacitor charges. With the feed mirror unfiltered
* the loop relaxed with a period near 1 us, because the hold cap takes the follower's source
* out of the loop at high frequency and leaves the mirror's positive loop. The feed's gate is
* filtered below the hold cap's pole, and Ccfall sets the loop's dominant pole.
Nfpref fpref fpref VDD VDD pmos_slvt l=20n nfin=16
Nffeed sense fgate VDD VDD pmos_slvt l=20n nfin=16
Rffilt fpref fgate {200k*rscale}
Cffilt fgate VDD {1p*cscale}
Chfall vres VSS {2p*cscale}
Ccfall sense VSS {0.5p*cscale}
Nfkicka fkicka PCEIL VDD VDD pmos_lvt l=20n nfin=1 $ start-up, about 0.5 uA
Nfkickb fkickb PCEIL fkicka VDD pmos_lvt l=20n nfin=1
Nfkickc fkickc PCEIL fkickb VDD pmos_lvt l=20n nfin=1
Nfkickd sense PCEIL fkickc VDD pmos_lvt l=20n nfin=1
Nfoff fpref EN VDD VDD pmos_lvt l=20n nfin=2 $ holds the core off
Nfoffn sense ENB VSS VSS nmos_lvt l=20n nfin=2

* sum
Npfalla pfalla fpref VDD VDD pmos_slvt l=20n nfin={nfall}
Npfallb nsum fpref pfalla VDD pmos_slvt l=20n nfin={nfall}
Nsuma nsum nsum suma VSS nmos_lvt l=20n nfin=16
Nsumb suma nsum VSS VSS nmos_lvt l=20n nfin=16
Nsinka psum nsum sinka VSS nmos_lvt l=20n nfin=32 $ twice the summing diode, for the floor
Nsinkb sinka nsum VSS VSS nmos_lvt l=20n nfin=32

* supply trim
* (VDD - Vgs) over the switched capacitor leaves the summing diode, which cancels the
* core's own rise with the supply. Without REF the trim fades, so the ring keeps about a
* quarter to two fifths of its current.
Chtrim trimtop VSS {5p*cscale}
Rtrim VDD trimtop {rtrim*rscale} $ a DC path for trimtop only
Ctrim ttop VSS {ctrim*cscale}
Nstrim1 ttop PHI1B VDD VDD pmos_lvt l=20n nfin=16
Nstrim2 ttop PHI2 trimtop VSS nmos_lvt l=20n nfin=16
Ntrimen trimtop EN trim VSS nmos_lvt l=20n nfin=64 $ off while disabled
Ntrim trim trim VSS VSS nmos_lvt l=20n nfin={ntrim}
Nsteal nsum trim VSS VSS nmos_lvt l=20n nfin={ntrim}

* floor diode
Npsuma psumb psum VDD VDD pmos_lvt l=20n nfin=48 $ a 35th of the floor's current
Npsumb psum psum psumb VDD pmos_lvt l=20n nfin=48

* floor gate filter
* The floor carries most of the ring current, so its gate is filtered near 5 kHz.
* The floor mirror's gate leakage grows with its width and when hot, and its drop across
* Rfloor moves the floor once SETTLE falls, so Rfloor is halved each time the floor doubles.
Rfloor psum PFLOOR {250k*rscale}
Cfloor PFLOOR VDD {128p*cscale}

* filter bypass
* SETTLE shorts Rfloor while the bias starts. Running, both ends sit near 0.33 V and the
* NMOS conducts. With REF held the floor's current is small and its gate sits near 0.5 V,
* where the NMOS alone charged Cfloor for microseconds, so a PMOS is placed beside it.
Nsettle psum SETTLE PFLOOR VSS nmos_lvt l=20n nfin=32
Nsettlep psum SETTLEB PFLOOR VDD pmos_lvt l=20n nfin=32
Nsetinp SETTLEB SETTLE VDD VDD pmos_lvt l=20n nfin=1
Nsetinn SETTLEB SETTLE VSS VSS nmos_lvt l=20n nfin=1

* start-up pull-down
* With REF held the floor diode carries a sixth of its running current, which alone slewed
* Cfloor down from VDD for 3 to 5 us at -40 C. While SETTLE is high, a copy of the diode's
* current is compared with a copy of the sink's, and the shortfall is mirrored about 64 times
* onto psum, which pulls Cfloor through the bypass. It fades out as the diode reaches about
* half the sink's current, so the floor's own pair finishes alone and nothing here has to
* match it. A logic detector stalled transients on a too-small time step where it switched.
Ndet short psum VDD VDD pmos_lvt l=20n nfin=12 $ about a quarter of the floor diode
Nshortref short nsum VSS VSS nmos_lvt l=20n nfin=2 $ about an eighth of the sink
Nshortdio short short VDD VDD pmos_lvt l=20n nfin=2 $ carries the shortfall
Nshortmir pulldio short VDD VDD pmos_lvt l=20n nfin=16
Nshortoff short EN VDD VDD pmos_lvt l=20n nfin=1 $ disabled state
Npulldio pulldio pulldio VSS VSS nmos_lvt l=20n nfin=2
Npulloff pulldio ENB VSS VSS nmos_lvt l=20n nfin=1 $ disabled state
Npullbleed pulldio nsum VSS VSS nmos_lvt l=20n nfin=2 $ a dead zone, so the mirror's leakage stays off psum
Npullm pulla pulldio VSS VSS nmos_lvt l=20n nfin=16
Npull psum SETTLE pulla VSS nmos_lvt l=20n nfin=16 $ the switch
Npullk pulla SETTLEB VSS VSS nmos_lvt l=20n nfin=1 $ holds the switch's source once off
Cw_ENB ENB VSS {cwire}
Cw_short short VSS {cwire}
Cw_pulldio pulldio VSS {cwire}
Cw_pulla pulla VSS {cwire}
Cw_SETTLEB SETTLEB VSS {cwire}
Cw_REFB REFB VSS {cwire}
Cw_nor1a nor1a VSS {cwire}
Cw_nor1 nor1 VSS {cwire}
Cw_nor2a nor2a VSS {cwire}
Cw_nor2 nor2 VSS {cwire}
Cw_PHI1B PHI1B VSS {cwire}
Cw_PHI1 PHI1 VSS {cwire}
Cw_PHI2B PHI2B VSS {cwire}
Cw_PHI2 PHI2 VSS {cwire}
Cw_sense sense VSS {cwire}
Cw_vres vres VSS {cwire}
Cw_ftop ftop VSS {cwire}
Cw_fpref fpref VSS {cwire}
Cw_fgate fgate VSS {cwire}
Cw_fkicka fkicka VSS {cwire}
Cw_fkickb fkickb VSS {cwire}
Cw_fkickc fkickc VSS {cwire}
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
