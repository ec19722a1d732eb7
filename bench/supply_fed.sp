* Dahtex supply paths: ring fed by its lock current, with the buffer, divider and phase detector on supplies of their own

.param band=25
.param iring=0.85m
.param dring=0 dbuf=0 ddiv=0
.param rail=0.7
.param kick=0.4
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}
.param bit4={floor(band/16) - 2*floor(band/32)}
.param bit5={floor(band/32) - 2*floor(band/64)}

* supplies, each moved by its own step
vsup VDD 0 {vdd}
* the ring's wells sit on the regulator's rail
vring VDDRING 0 {rail + dring}
vbuf VDDBUF 0 {vdd + dbuf}
vdiv VDDDIV 0 {vdd + ddiv}

vband0 BAND0 0 {vdd*bit0}
vband1 BAND1 0 {vdd*bit1}
vband2 BAND2 0 {vdd*bit2}
vband3 BAND3 0 {vdd*bit3}
vband4 BAND4 0 {vdd*bit4}
vband5 BAND5 0 {vdd*bit5}

* N = 25: P = 6, S = 1
vpsel PSEL 0 {vdd}
vs0 S0 0 {vdd}
vs1 S1 0 0
vs2 S2 0 0

* the lock current, from an ideal source
iring 0 IRING {iring}
xring IRING BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 RINGOUT VDDRING 0 dahtex_ring
xbuf RINGOUT CLKOUT PRE_IN VDDBUF 0 dahtex_outbuf
xprescaler PRE_IN MC PRE_OUT VDDDIV 0 dahtex_prescaler
xcounters PRE_OUT PSEL S0 S1 S2 MC DIV VDDDIV 0 dahtex_counters

* DIV's load: the phase detector, the routed logic's clock buffer and its wire
vref REF 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
xpfd REF DIV UP UPB DN DNB VDD 0 dahtex_pfd
.param cdiv_pins=0.938f cdiv_wire=1.344f
.param cdiv_logic={cdiv_pins+cdiv_wire*cwire/0.15e-15}
Cdiv_logic DIV 0 {cdiv_logic}
Cload CLKOUT 0 20f

Cw_IRING IRING 0 {cwire}
Cw_RINGOUT RINGOUT 0 {cwire}
Cw_CLKOUT CLKOUT 0 {cwire}
Cw_PRE_IN PRE_IN 0 {cwire}
Cw_MC MC 0 {cwire}
Cw_PRE_OUT PRE_OUT 0 {cwire}
Cw_DIV DIV 0 {cwire}
Cw_REF REF 0 {cwire}
Cw_UP UP 0 {cwire}
Cw_UPB UPB 0 {cwire}
Cw_DN DN 0 {cwire}
Cw_DNB DNB 0 {cwire}

* start states: the ring kicked as in the oscillator deck, the flip-flops 1 mV inside the rails
.ic v(RINGOUT)=0 v(xring.R2)={kick} v(xring.R3)=0
.ic v(xring.xstage2.bank0)={kick*(1 - bit0)} v(xring.xstage2.bank1)={kick*(1 - bit1)}
.ic v(xring.xstage2.bank2)={kick*(1 - bit2)} v(xring.xstage2.bank3)={kick*(1 - bit3)}
.ic v(xring.xstage2.bank4)={kick*(1 - bit4)} v(xring.xstage2.bank5)={kick*(1 - bit5)}
.ic v(xprescaler.q1)=1m v(xprescaler.q2)={vdd - 1m} v(xprescaler.q3)=1m
.ic v(xcounters.q1b)={vdd - 1m} v(xcounters.q2)=1m v(xcounters.q3b)={vdd - 1m}
.ic v(xpfd.stateup)=1m v(xpfd.statedn)=1m

* The kicked third stage's pull-up stack is nearly off, and its middle node needs a guess near
* IRING, as in the oscillator deck.
.nodeset v(xring.xstage1.pmid)=0.35 v(xring.xstage2.pmid)=0.4 v(xring.xstage3.pmid)=0.35
.options method=trap noopiter abstol=1e-10 vntol=1e-5 rshunt=1e10

.control
tran 2.5p 1.2n 0 2.5p
wrdata fed.txt v(ringout) v(iring) v(pre_in) v(clkout) v(div)
.endc

.end
