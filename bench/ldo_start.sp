* Dahtex ring supply regulator: start from EN's rise with SETTLE high, as in the BIAS state

.param enable_at=10n edge=100p stop=1.5u
* final=1 enables from the start with SETTLE low, for the rail's final level
.param final=0
.csparam stop_time={stop}

vsupply VDDSOURCE 0 {vdd}
Rsupply VDDSOURCE VDDMID 0.5
Lsupply VDDMID VDD 1n

* the sequencer's outputs through 1 kOhm
ven ENSOURCE 0 pwl(0 {final*vdd} {enable_at} {final*vdd} {enable_at + edge} {vdd})
vsettle SETTLESOURCE 0 pwl(0 0 {enable_at} 0 {enable_at + edge} {vdd*(1 - final)})
Ren ENSOURCE EN 1k
Rsettle SETTLESOURCE SETTLE 1k
vcp VCP 0 {vdd/2}
vcn VCN 0 {vdd/2}

* IRING held at the running ring's mean level
viring IRING 0 0.39

xldo EN SETTLE NCEIL RAIL RAIL VDD 0 dahtex_ldo
xbias EN IBCP PCEIL NCEIL VDD 0 dahtex_bias
xringref 0 EN SETTLE PCEIL PFLOOR RAIL 0 dahtex_ringref_mean
xv2i VCP VCN IRING PFLOOR SETTLE RAIL 0 dahtex_v2i
Npump IBCP IBCP 0 0 nmos_lvt l=20n nfin=2

Cw_IBCP IBCP 0 {cwire}
Cw_PFLOOR PFLOOR 0 {cwire}
Cw_PCEIL PCEIL 0 {cwire}
Cw_NCEIL NCEIL 0 {cwire}
Cw_IRING IRING 0 {cwire}
Cw_RAIL RAIL 0 {cwire}

* As in the floor's settling deck: gear, a tight reltol, 1 ns steps at most, and EN and SETTLE
* given their starting levels.
.options method=gear rshunt=1e9 reltol=1e-5 noopiter
.nodeset v(EN)={final*vdd} v(SETTLE)=0

.control
tran 10p $&stop_time 0 1n
wrdata start v(rail) v(en)
destroy all
alterparam final=1
reset
op
let final_v = v(rail)
echo "final_v = $&final_v"
.endc

.end
