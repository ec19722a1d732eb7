* Dahtex ring impulse sensitivity: small charge kicks on the running ring
.param band=16 vdiff=0 period=160p
.param kicks=12 spacing=6 warmup=20 points=100 charge=2f
.param g0={floor(band/1)-2*floor(band/2)} g1={floor(band/2)-2*floor(band/4)} g2={floor(band/4)-2*floor(band/8)}
.param g3={floor(band/8)-2*floor(band/16)} g4={floor(band/16)-2*floor(band/32)} g5={floor(band/32)-2*floor(band/64)}

Vring vddring 0 {vdd}
Vbuf vddbuf 0 {vdd}
Ven en 0 {vdd}
Vcp vcp 0 {vdd/2+vdiff/2}
Vcn vcn 0 {vdd/2-vdiff/2}
Vband0 band0 0 {g0*vdd}
Vband1 band1 0 {g1*vdd}
Vband2 band2 0 {g2*vdd}
Vband3 band3 0 {g3*vdd}
Vband4 band4 0 {g4*vdd}
Vband5 band5 0 {g5*vdd}

xbias en ibcp pceil nceil vddring 0 dahtex_bias
xldo en 0 nceil vreg vreg vddring 0 dahtex_ldo
xringref 0 en 0 pceil pfloor vreg 0 dahtex_ringref_mean
xv2i vcp vcn iring pfloor 0 vreg 0 dahtex_v2i
Vsense iring iringsense 0
xring iringsense band0 band1 band2 band3 band4 band5 ringout vreg 0 dahtex_ring
xbuf ringout clkout pre_in vddbuf 0 dahtex_outbuf

* pump pin, prescaler input and output load
Npump ibcp ibcp 0 0 nmos_lvt l=20n nfin=2
Cprescaler pre_in 0 1.5f
Cload clkout 0 20f

Cw_ibcp ibcp 0 {cwire}
Cw_pfloor pfloor 0 {cwire}
Cw_pceil pceil 0 {cwire}
Cw_nceil nceil 0 {cwire}
Cw_iring iring 0 {cwire}
Cw_vreg vreg 0 {cwire}
Cw_ringout ringout 0 {cwire}
Cw_clkout clkout 0 {cwire}
Cw_pre_in pre_in 0 {cwire}

* Kicks of 1 ps rise, 2 ps top and 1 ps fall. RINGOUT and R2 take turns every `spacing`
* cycles, and each node's kicks step by 1/kicks of a cycle, so they cover its whole cycle.
* R3 is not kicked, because it carries the same load as R2.
.param rise=1p top=2p fall=1p
.param peak={charge/(top + (rise + fall)/2)} every={(2*spacing + 1/kicks)*period}
Ikick_ringout 0 ringout pulse(0 {peak} {(warmup + 0.5/kicks)*period - top/2 - rise} {rise} {fall} {top} {every} {kicks})
Ikick_r2 0 xring.r2 pulse(0 {peak} {(warmup + spacing + 0.5/kicks)*period - top/2 - rise} {rise} {fall} {top} {every} {kicks})

* start-up kick
.ic v(ringout)=0 v(xring.r2)=0.4 v(xring.r3)=0
* The third stage's pull-up stack is nearly off in the kicked state, and gmin stepping left
* its middle node at -135 kV once the ring was doubled (ff, band 51), so the first time point
* failed. A guess near IRING finds the operating point that a plain iteration finds.
.nodeset v(xring.xstage1.pmid)=0.35 v(xring.xstage2.pmid)=0.4 v(xring.xstage3.pmid)=0.35
.options method=trap noopiter
.tran {period/points} {(warmup + 2*spacing*kicks + 2)*period} 0 {period/points}

.control
set wr_singlescale
run
wrdata kicks.txt v(ringout) v(xring.r2) v(xring.r3) v(iring) i(vsense) i(vring)
.endc
.end
