* Dahtex oscillator: ring with bias, V2I, output buffer and prescaler at one band

.param band=21
.param vdiff=0
.param kick=0.4
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}
.param bit4={floor(band/16) - 2*floor(band/32)}
.param bit5={floor(band/32) - 2*floor(band/64)}

vring VDDRING 0 {vdd}
vbuf VDDBUF 0 {vdd}
vpre VDDPRE 0 {vdd}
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

xbias EN IBCP PCEIL NCEIL VDDRING 0 dahtex_bias
xldo EN 0 NCEIL VREG VREG VDDRING 0 dahtex_ldo
xringref 0 EN 0 PCEIL PFLOOR VREG 0 dahtex_ringref_mean
xv2i VCP VCN IRING PFLOOR 0 VREG 0 dahtex_v2i
xring IRING BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 RINGOUT VREG 0 dahtex_ring
xbuf RINGOUT CLKOUT PRE_IN VDDBUF 0 dahtex_outbuf
xprescaler PRE_IN MC PRE_OUT VDDPRE 0 dahtex_prescaler

* pump pin, counters' input and output load
* The counters' 24 fins on PRE_OUT take 1.1 fF, scaled from 1.5 fF for the prescaler's 33.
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

* start-up kick
.ic v(RINGOUT)=0 v(xring.R2)={kick} v(xring.R3)=0

* The band capacitors of the kicked stage start charged with its output where their switch
* is off. From 0 V their floating plates pump back through the off switches for many
* nanoseconds, and the ring still ran 0.4 % fast 1 ns after the start (band 0 at +250 mV, tt).
.ic v(xring.xstage2.bank0)={kick*(1 - bit0)} v(xring.xstage2.bank1)={kick*(1 - bit1)}
.ic v(xring.xstage2.bank2)={kick*(1 - bit2)} v(xring.xstage2.bank3)={kick*(1 - bit3)}
.ic v(xring.xstage2.bank4)={kick*(1 - bit4)} v(xring.xstage2.bank5)={kick*(1 - bit5)}

* The flip-flops' dynamic nodes float in the operating point, which then fails, so
* they start in the cell's known state, 1 mV inside the rails.
.ic v(xprescaler.q1)=1m v(xprescaler.q2)={vdd - 1m} v(xprescaler.q3)=1m

* The operating point skips its first plain iteration and starts from gmin stepping,
* because that iteration can go singular from the all-zero guess. With no node shunt, or
* with 100 GOhm, the bias's nodes stalled in operating points at -40 C (ss, and ff with
* passives 1.2). A 1 GOhm shunt on PFLOOR draws its current through Rfloor and moved the ring
* there by 0.7%, so the shunt is 10 GOhm, which moved it by 0.08%.
* In the kicked state the third stage's pull-up stack is nearly off. With the ring doubled,
* gmin stepping left its middle node at -135 kV (tt, band 43 at -102 mV) and the first time
* point failed, so the stacks' middle nodes get a guess near IRING.
.nodeset v(xring.xstage1.pmid)=0.35 v(xring.xstage2.pmid)=0.4 v(xring.xstage3.pmid)=0.35
.options method=trap noopiter abstol=1e-10 vntol=1e-5 rshunt=1e10

* timing
* The ring is timed at its own output over two periods from its first crossing after 0.25 ns,
* by when IRING has settled. CLKOUT drifts for nanoseconds after the start while the buffer's
* AC-coupled input finds its trip point.
.control
tran 2p 1.2n
meas tran ring_supply avg v(iring) from=0.25n to=1.2n
let level = ring_supply / 2
meas tran first when v(ringout)=$&level cross=1 td=0.25n
meas tran last when v(ringout)=$&level cross=5 td=0.25n
let freq_ghz = 2 / (last - first) / 1e9
echo "freq_ghz = $&freq_ghz"
.endc

.end
