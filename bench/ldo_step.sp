* Dahtex ring supply regulator: the rail across the search's largest band switch, ring running

* The search starts at band 32 and its first step clears BAND5 and sets BAND4, which moves
* 16 units of the bank at once. The switches get 20 ps edges.
.param before=32 after=16 switch_at=10n edge=20p stop=60n
.param kick=0.4
.csparam stop_time={stop}
.param b0={before - 2*floor(before/2)} a0={after - 2*floor(after/2)}
.param b1={floor(before/2) - 2*floor(before/4)} a1={floor(after/2) - 2*floor(after/4)}
.param b2={floor(before/4) - 2*floor(before/8)} a2={floor(after/4) - 2*floor(after/8)}
.param b3={floor(before/8) - 2*floor(before/16)} a3={floor(after/8) - 2*floor(after/16)}
.param b4={floor(before/16) - 2*floor(before/32)} a4={floor(after/16) - 2*floor(after/32)}
.param b5={floor(before/32) - 2*floor(before/64)} a5={floor(after/32) - 2*floor(after/64)}

vsupply VDDSOURCE 0 {vdd}
Rsupply VDDSOURCE VDDMID 0.5
Lsupply VDDMID VDD 1n

ven EN 0 {vdd}
vcp VCP 0 {vdd/2}
vcn VCN 0 {vdd/2}
vband0 BAND0 0 pwl(0 {vdd*b0} {switch_at} {vdd*b0} {switch_at + edge} {vdd*a0})
vband1 BAND1 0 pwl(0 {vdd*b1} {switch_at} {vdd*b1} {switch_at + edge} {vdd*a1})
vband2 BAND2 0 pwl(0 {vdd*b2} {switch_at} {vdd*b2} {switch_at + edge} {vdd*a2})
vband3 BAND3 0 pwl(0 {vdd*b3} {switch_at} {vdd*b3} {switch_at + edge} {vdd*a3})
vband4 BAND4 0 pwl(0 {vdd*b4} {switch_at} {vdd*b4} {switch_at + edge} {vdd*a4})
vband5 BAND5 0 pwl(0 {vdd*b5} {switch_at} {vdd*b5} {switch_at + edge} {vdd*a5})

xldo EN 0 NCEIL RAIL RAIL VDD 0 dahtex_ldo
xbias EN IBCP PCEIL NCEIL VDD 0 dahtex_bias
xringref 0 EN 0 PCEIL PFLOOR RAIL 0 dahtex_ringref_mean
xv2i VCP VCN IRING PFLOOR 0 RAIL 0 dahtex_v2i
xring IRING BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 RINGOUT RAIL 0 dahtex_ring
Npump IBCP IBCP 0 0 nmos_lvt l=20n nfin=2

* the buffer's first gates on RINGOUT, as the ring's own dummies take them
Cbuffer RINGOUT 0 0.34f

Cw_IBCP IBCP 0 {cwire}
Cw_PFLOOR PFLOOR 0 {cwire}
Cw_PCEIL PCEIL 0 {cwire}
Cw_NCEIL NCEIL 0 {cwire}
Cw_IRING IRING 0 {cwire}
Cw_RINGOUT RINGOUT 0 {cwire}
Cw_RAIL RAIL 0 {cwire}

* start-up kick, as in the oscillator deck
.ic v(RINGOUT)=0 v(xring.R2)={kick} v(xring.R3)=0
.nodeset v(xring.xstage1.pmid)=0.35 v(xring.xstage2.pmid)=0.4 v(xring.xstage3.pmid)=0.35
.options method=trap noopiter abstol=1e-10 vntol=1e-5 rshunt=1e10

.control
tran 5p $&stop_time
wrdata step v(rail)
.endc

.end
