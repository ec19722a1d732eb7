* Dahtex loop on transistors from a preset control
.param band=16 code=32 vdiff=0
* the filter's common mode at the start, VDD/2 unless the bench sets the held one
.param vcm={vdd/2}
.param hold=0 step=0
.param divedge=3.83n lead=10p drive=8p refon=1
.param fref=250e6 tstep=2.5p
.param stop={divedge-lead+9.5/fref}
.param k0={floor(band/1)-2*floor(band/2)} k1={floor(band/2)-2*floor(band/4)} k2={floor(band/4)-2*floor(band/8)}
.param k3={floor(band/8)-2*floor(band/16)} k4={floor(band/16)-2*floor(band/32)} k5={floor(band/32)-2*floor(band/64)}
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* top level, from the run folder that bench.spice makes by default, with the ring reference
* averaged, as the run starts from an operating point
.param refmean=1
.include ../../../ip/dahtex_pll.sp

vdd vdd 0 {vdd}

* REF lead ahead of DIV's first edge, through two inverters on its own supply, whose delay is
* drive. refon=0 holds REF low, for the held runs and for timing DIV's first edge.
vrefsupply vddref 0 {vdd}
vrefsource refsource 0 pulse(0 {refon*vdd} {divedge-lead-drive-10p} 20p 20p {0.5/fref-20p} {1/fref})
Ndrive1p refmid refsource vddref vddref pmos_lvt l=20n nfin=4
Ndrive1n refmid refsource 0 0 nmos_lvt l=20n nfin=4
Ndrive2p ref refmid vddref vddref pmos_lvt l=20n nfin=4
Ndrive2n ref refmid 0 0 nmos_lvt l=20n nfin=4
Cw_refmid refmid 0 {cwire}
Cw_ref ref 0 {cwire}

* HOLD, STEP, pump code and band; N = 25 with PSEL high and S = 1
vhold hold 0 {hold*vdd}
vstep0 step0 0 {(step-2*floor(step/2))*vdd}
vstep1 step1 0 {floor(step/2)*vdd}
vicp0 icp0 0 {b0*vdd}
vicp1 icp1 0 {b1*vdd}
vicp2 icp2 0 {b2*vdd}
vicp3 icp3 0 {b3*vdd}
vicp4 icp4 0 {b4*vdd}
vicp5 icp5 0 {b5*vdd}
vband0 band0 0 {k0*vdd}
vband1 band1 0 {k1*vdd}
vband2 band2 0 {k2*vdd}
vband3 band3 0 {k3*vdd}
vband4 band4 0 {k4*vdd}
vband5 band5 0 {k5*vdd}

xpll ref vdd 0 hold step0 step1 icp0 icp1 icp2 icp3 icp4 icp5 band0 band1 band2 band3 band4 band5
+ vdd vdd 0 0 clkout div vdd 0 dahtex_pll
Cload clkout 0 20f

* the routed logic's clock buffer and wire on DIV, the wire part following cwire
.param cdiv_pins=0.938f cdiv_wire=1.344f
.param cdiv_logic={cdiv_pins+cdiv_wire*cwire/0.15e-15}
Cdiv_logic div 0 {cdiv_logic}

* The operating point is solved with these nodes held, so the bias and its slow floor filter start
* settled. The counters start in state 100 just after DIV's rise, so DIV's first edge comes about
* a reference period later. With DIV high the DN flip-flop's arm node must start high too, or the
* flip-flop sets as soon as it is let go.
.ic v(xpll.vcp)={vcm+vdiff/2} v(xpll.xlpf.zerop)={vcm+vdiff/2} v(xpll.vcn)={vcm-vdiff/2} v(xpll.xlpf.zeron)={vcm-vdiff/2}
.ic v(xpll.xpfd.stateup)=1m v(xpll.xpfd.statedn)=1m v(xpll.xpfd.xdiv.arm)={vdd-1m}
.ic v(xpll.ringout)=0 v(xpll.xring.R2)=0.4 v(xpll.xring.R3)=0
* With the ring's current domain doubled, the held run's operating point failed at tt by every
* retry, as the oscillator deck's did before its pull-up stacks' middle nodes got a guess near IRING.
.nodeset v(xpll.xring.xstage1.pmid)=0.35 v(xpll.xring.xstage2.pmid)=0.4 v(xpll.xring.xstage3.pmid)=0.35
.ic v(xpll.xcounters.q1b)=1m v(xpll.xcounters.q2)=1m v(xpll.xcounters.q3b)={vdd-1m} v(xpll.pre_out)=1m

* The loop bench's retries rewrite these options as they stand, shunt included. The 1 GOhm
* shunts on PFLOOR and on the V2I's tail gate draw their currents through the filters'
* resistors and move the ring current by under 1%, which the loop's control takes up within
* about 10 mV of where it starts.
.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9
.save v(ref) v(div) v(clkout) v(xpll.vcp) v(xpll.vcn) v(xpll.xlpf.zerop) v(xpll.xlpf.zeron) i(vdd)
.tran {tstep} {stop} 0 {tstep}
.control
set wr_singlescale
run
wrdata loop.txt v(ref) v(div) v(clkout) v(xpll.vcp) v(xpll.vcn) v(xpll.xlpf.zerop) v(xpll.xlpf.zeron) i(vdd)
.endc
.end
