* Dahtex pump charge per reference cycle against the REF to DIV offset
.param offset=20e-12 vdiff=0 code=32
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param period=4n first=1n
.param settled=2 cycles=4 step=1p reltol=1e-3
.param von=0.15

Vsupply vdd 0 {vdd}

* REF and DIV through two inverters each, on their own supply
* Both last inverters are the counters' DIV output stage and both carry DIV's load from the
* logic, so the two paths' delays match and the offset between the sources is the offset at the PFD.
Vclocks vddclk 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} {first} 20p 20p {period/2-20p} {period})
Nrefp1 refmid refsrc vddclk vddclk pmos_lvt l=20n nfin=4
Nrefn1 refmid refsrc 0 0 nmos_lvt l=20n nfin=4
Nrefp2 ref refmid vddclk vddclk pmos_lvt l=20n nfin=10
Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=10
Vdivsrc divsrc 0 pulse(0 {vdd} {first+offset} 20p 20p {period/2-20p} {period})
Ndivp1 divmid divsrc vddclk vddclk pmos_lvt l=20n nfin=4
Ndivn1 divmid divsrc 0 0 nmos_lvt l=20n nfin=4
Ndivp2 div divmid vddclk vddclk pmos_lvt l=20n nfin=10
Ndivn2 div divmid 0 0 nmos_lvt l=20n nfin=10

* static controls
Ven en 0 {vdd}
Vicp0 icp0 0 {b0*vdd}
Vicp1 icp1 0 {b1*vdd}
Vicp2 icp2 0 {b2*vdd}
Vicp3 icp3 0 {b3*vdd}
Vicp4 icp4 0 {b4*vdd}
Vicp5 icp5 0 {b5*vdd}
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0

xbias en ibcp pceil nceil vdd 0 dahtex_bias
xpfd ref div up upb dn dnb vdd 0 dahtex_pfd
xcp up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 icp5 hold step0 step1 ibcp vdd 0 dahtex_cp
Vsensep outp filterp 0
Vsensen outn filtern 0
xlpf filterp filtern vdd 0 dahtex_lpf

* wires between blocks
Cw_ibcp ibcp 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

* the routed logic's clock buffer and wire on DIV, the wire part following cwire
.param cdiv_pins=0.938f cdiv_wire=1.344f
.param cdiv_logic={cdiv_pins+cdiv_wire*cwire/0.15e-15}
Cw_div div 0 {cwire}
Cw_divmid divmid 0 {cwire}
Cdiv_logic div 0 {cdiv_logic}
Cw_ref ref 0 {cwire}
Cw_refmid refmid 0 {cwire}
Cref_match ref 0 {cdiv_logic}

.ic v(filterp)={vdd/2+vdiff/2} v(xlpf.zerop)={vdd/2+vdiff/2} v(filtern)={vdd/2-vdiff/2} v(xlpf.zeron)={vdd/2-vdiff/2}
.ic v(xpfd.stateup)=1m v(xpfd.statedn)=1m

.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9
.tran {step} {first+(settled+cycles)*period-period/2} 0 {step}

* The REF edges after the first `settled` ones are measured, one cycle each, the window
* centred on its edge. The measures write to /dev/null so that only the results are
* printed under a name.
* A steering switch is taken as on once its gate is von past the common mode, where a
* 32-fin switch carries about a tenth of the pump's current at tt. Each pair's margin, on
* the last cycle, runs from the switch that turns on reaching that level to the one that
* turns off leaving it, so a positive margin means the pair makes before it breaks.
.csparam first={first} period={period} settled={settled} cycles={cycles} reltol={reltol} von={von}
.control
option reltol=$&reltol
run
let start = first + (settled - 0.5)*period
let stop = start + cycles*period
let last = stop - period
let half = v(vdd)[0]/2
meas tran chargep integ i(vsensep) from=$&start to=$&stop > /dev/null
meas tran chargen integ i(vsensen) from=$&start to=$&stop > /dev/null
meas tran uprise when v(up)=$&half rise=1 from=$&last > /dev/null
meas tran upfall when v(up)=$&half fall=1 from=$&last > /dev/null
meas tran dnrise when v(dn)=$&half rise=1 from=$&last > /dev/null
meas tran dnfall when v(dn)=$&half fall=1 from=$&last > /dev/null
let charge = (chargep - chargen)/2/cycles*1e15
let later = (uprise + dnrise + abs(uprise - dnrise))/2
let earlier = (upfall + dnfall - abs(upfall - dnfall))/2
let overlap = (earlier - later)*1e12
echo charge_fc = $&charge
echo overlap_ps = $&overlap
let below = half - von
let above = half + von
meas tran up_source_rise_on when v(upb)=$&below fall=1 from=$&last > /dev/null
meas tran up_source_rise_off when v(up)=$&below rise=1 from=$&last > /dev/null
meas tran up_source_fall_on when v(up)=$&below fall=1 from=$&last > /dev/null
meas tran up_source_fall_off when v(upb)=$&below rise=1 from=$&last > /dev/null
meas tran up_sink_rise_on when v(up)=$&above rise=1 from=$&last > /dev/null
meas tran up_sink_rise_off when v(upb)=$&above fall=1 from=$&last > /dev/null
meas tran up_sink_fall_on when v(upb)=$&above rise=1 from=$&last > /dev/null
meas tran up_sink_fall_off when v(up)=$&above fall=1 from=$&last > /dev/null
meas tran dn_source_rise_on when v(dnb)=$&below fall=1 from=$&last > /dev/null
meas tran dn_source_rise_off when v(dn)=$&below rise=1 from=$&last > /dev/null
meas tran dn_source_fall_on when v(dn)=$&below fall=1 from=$&last > /dev/null
meas tran dn_source_fall_off when v(dnb)=$&below rise=1 from=$&last > /dev/null
meas tran dn_sink_rise_on when v(dn)=$&above rise=1 from=$&last > /dev/null
meas tran dn_sink_rise_off when v(dnb)=$&above fall=1 from=$&last > /dev/null
meas tran dn_sink_fall_on when v(dnb)=$&above rise=1 from=$&last > /dev/null
meas tran dn_sink_fall_off when v(dn)=$&above fall=1 from=$&last > /dev/null
let up_source_rise = (up_source_rise_off - up_source_rise_on)*1e12
echo up_source_rise_margin_ps = $&up_source_rise
let up_source_fall = (up_source_fall_off - up_source_fall_on)*1e12
echo up_source_fall_margin_ps = $&up_source_fall
let up_sink_rise = (up_sink_rise_off - up_sink_rise_on)*1e12
echo up_sink_rise_margin_ps = $&up_sink_rise
let up_sink_fall = (up_sink_fall_off - up_sink_fall_on)*1e12
echo up_sink_fall_margin_ps = $&up_sink_fall
let dn_source_rise = (dn_source_rise_off - dn_source_rise_on)*1e12
echo dn_source_rise_margin_ps = $&dn_source_rise
let dn_source_fall = (dn_source_fall_off - dn_source_fall_on)*1e12
echo dn_source_fall_margin_ps = $&dn_source_fall
let dn_sink_rise = (dn_sink_rise_off - dn_sink_rise_on)*1e12
echo dn_sink_rise_margin_ps = $&dn_sink_rise
let dn_sink_fall = (dn_sink_fall_off - dn_sink_fall_on)*1e12
echo dn_sink_fall_margin_ps = $&dn_sink_fall
.endc
.end
