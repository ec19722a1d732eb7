* Dahtex phase-frequency detector
.subckt dahtex_pfd REF DIV UP UPB DN DNB VDD VSS

xref REF rstb stateup UP UPB VDD VSS dahtex_pfd_flop
xdiv DIV rstb statedn DN DNB VDD VSS dahtex_pfd_flop

* reset
* The NAND takes UP and DN as the pump sees them, so both pulses are full
* swing at the switches before the reset starts, at every corner.
Nrstp1 rstb UP VDD VDD pmos_lvt l=20n nfin=4 $ pull-up only has to finish before the next edge
Nrstp2 rstb DN VDD VDD pmos_lvt l=20n nfin=4 $ same as the other pull-up
Nrstn1 rstb UP rstmid VSS nmos_lvt l=20n nfin=8 $ series pair, twice the pull-up for a fast fall
Nrstn2 rstmid DN VSS VSS nmos_lvt l=20n nfin=8 $ matched to the upper device
Cw_rstb rstb VSS {cwire}
Cw_rstmid rstmid VSS {cwire}
Cw_stateup stateup VSS {cwire}
Cw_statedn statedn VSS {cwire}

.ends dahtex_pfd

* One dynamic flip-flop with its data tied high. STATE rises on the rising
* edge of CK and falls while RSTB is low. OUT follows STATE and OUTB is its
* complement. OUTB is driven from inv through an always-on pass gate, which
* leads OUT, and from OUT through an inverter, which lags it, so it crosses
* with OUT and keeps a fast edge.
.subckt dahtex_pfd_flop CK RSTB STATE OUT OUTB VDD VSS

* Every timed device is twice the size that speed needs, because the two flops'
* threshold mismatch is static phase error. The output edge is also made fast,
* because the pump's switch gates load UP and DN differently away from the
* common mode, and a slow edge turns that into a skew.

* clock inverter
Nckp ckb CK VDD VDD pmos_lvt l=20n nfin=4 $ twice the size for speed, for matching
Nckn ckb CK VSS VSS nmos_lvt l=20n nfin=4 $ as the pull-up
Cw_ckb ckb VSS {cwire}

* arm node
Narmp arm RSTB VDD VDD pmos_lvt l=20n nfin=8 $ sets the reset delay, sized for speed
Narmn1 arm RSTB armmid VSS nmos_lvt l=20n nfin=4 $ discharge waits for the clock low phase, not timed
Narmn2 armmid ckb VSS VSS nmos_lvt l=20n nfin=4 $ as the upper device
Cw_arm arm VSS {cwire}
Cw_armmid armmid VSS {cwire}

* state node
Nclr STATE arm VSS VSS nmos_lvt l=20n nfin=8 $ clears the state, inside the reset loop
Nset1 setmid ckb VDD VDD pmos_lvt l=20n nfin=8 $ series pair sets the state on the clock edge
Nset2 STATE arm setmid VDD pmos_lvt l=20n nfin=8 $ as the upper device

* keeper
Nkeepp STATE inv VDD VDD pmos_rvt l=20n nfin=1 $ weakest device, only replaces leakage
Nkeepn STATE inv VSS VSS nmos_rvt l=20n nfin=1 $ weakest device, only replaces leakage

* output drivers
Ninvp inv STATE VDD VDD pmos_lvt l=20n nfin=16 $ drives the output inverter and the pass gate load
Ninvn inv STATE VSS VSS nmos_lvt l=20n nfin=12 $ balanced against the pull-up
Noutp OUT inv VDD VDD pmos_lvt l=20n nfin=24 $ 80 fins of pump switch and dummy gates, a fast edge
Noutn OUT inv VSS VSS nmos_lvt l=20n nfin=20 $ balanced against the pull-up
* OUTB's two drivers
* The pass gate alone (20 and 24 fins) led OUT by 3.5 ps at tt and 4.6 ps at ss,
* and one small enough to match OUT slowed OUTB's edge, which steepened the pump's
* charge near zero offset. The follower has no path back to OUT, so OUT stays a
* plain function of inv.
Npassn inv VDD OUTB VSS nmos_lvt l=20n nfin=8 $ always on
Npassp inv VSS OUTB VDD pmos_lvt l=20n nfin=10 $ always on
Nfollowp OUTB OUT VDD VDD pmos_lvt l=20n nfin=8 $ with the pass gate, centres OUTB's crossing on OUT's
Nfollown OUTB OUT VSS VSS nmos_lvt l=20n nfin=8 $ as the p device
Cw_setmid setmid VSS {cwire}
Cw_inv inv VSS {cwire}

.ends dahtex_pfd_flop
