* Dahtex supply paths: regulator, bias, ring reference, V2I and ring at the lock point, for the ring's current and rail

.param band=25
.param vdiff=0
.param kick=0.4
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}
.param bit4={floor(band/16) - 2*floor(band/32)}
.param bit5={floor(band/32) - 2*floor(band/64)}

vsup VDD 0 {vdd}
ven EN 0 {vdd}
vcp VCP 0 {vdd/2 + vdiff/2}
vcn VCN 0 {vdd/2 - vdiff/2}
vband0 BAND0 0 {vdd*bit0}
vband1 BAND1 0 {vdd*bit1}
vband2 BAND2 0 {vdd*bit2}
vband3 BAND3 0 {vdd*bit3}
vband4 BAND4 0 {vdd*bit4}
vband5 BAND5 0 {vdd*bit5}
vmc MC 0 0

* the ring's domain on the regulator's rail, as in the top level
xldo EN 0 NCEIL VREG VREG VDD 0 dahtex_ldo
xbias EN IBCP PCEIL NCEIL VDD 0 dahtex_bias
xringref 0 EN 0 PCEIL PFLOOR VREG 0 dahtex_ringref_mean
xv2i VCP VCN IRING PFLOOR 0 VREG 0 dahtex_v2i
viring IRING RINGIN 0
xring RINGIN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 RINGOUT VREG 0 dahtex_ring
xbuf RINGOUT CLKOUT PRE_IN VDD 0 dahtex_outbuf
xprescaler PRE_IN MC PRE_OUT VDD 0 dahtex_prescaler

Npump IBCP IBCP 0 0 nmos_lvt l=20n nfin=2
Ccounters PRE_OUT 0 1.1f
Cload CLKOUT 0 20f

Cw_IBCP IBCP 0 {cwire}
Cw_PFLOOR PFLOOR 0 {cwire}
Cw_PCEIL PCEIL 0 {cwire}
Cw_NCEIL NCEIL 0 {cwire}
Cw_IRING IRING 0 {cwire}
Cw_VREG VREG 0 {cwire}
Cw_RINGOUT RINGOUT 0 {cwire}
Cw_CLKOUT CLKOUT 0 {cwire}
Cw_PRE_IN PRE_IN 0 {cwire}
Cw_MC MC 0 {cwire}
Cw_PRE_OUT PRE_OUT 0 {cwire}

* start-up kick, as in the oscillator deck
.ic v(RINGOUT)=0 v(xring.R2)={kick} v(xring.R3)=0
.ic v(xring.xstage2.bank0)={kick*(1 - bit0)} v(xring.xstage2.bank1)={kick*(1 - bit1)}
.ic v(xring.xstage2.bank2)={kick*(1 - bit2)} v(xring.xstage2.bank3)={kick*(1 - bit3)}
.ic v(xring.xstage2.bank4)={kick*(1 - bit4)} v(xring.xstage2.bank5)={kick*(1 - bit5)}
.ic v(xprescaler.q1)=1m v(xprescaler.q2)={vdd - 1m} v(xprescaler.q3)=1m

* The kicked third stage's pull-up stack is nearly off, and its middle node needs a guess near
* IRING, as in the oscillator deck.
.nodeset v(xring.xstage1.pmid)=0.35 v(xring.xstage2.pmid)=0.4 v(xring.xstage3.pmid)=0.35
.options method=trap noopiter abstol=1e-10 vntol=1e-5 rshunt=1e10

* The ring is timed over four periods from its first crossing after 0.25 ns, by when IRING has settled.
.control
tran 2.5p 1.2n
meas tran chain_v avg v(iring) from=0.25n to=1.2n
let level = chain_v / 2
meas tran first when v(ringout)=$&level cross=1 td=0.25n
meas tran last when v(ringout)=$&level cross=9 td=0.25n
meas tran chain_a avg i(viring) from=$&first to=$&last
meas tran chain_rail_v avg v(vreg) from=$&first to=$&last
let chain_ghz = 4 / (last - first) / 1e9
echo "chain_ghz = $&chain_ghz"
echo "chain_a = $&chain_a"
echo "chain_v = $&chain_v"
echo "chain_rail_v = $&chain_rail_v"
.endc

.end
