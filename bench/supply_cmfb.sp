* Dahtex supply paths: the pump's charge a cycle in lock against its supply and the filter's common mode

.param code=12 cm=0 dpump=0 skew=2p step=2p
.param first=20p period=4n cycles=2
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* The bias, phase detector and pump share the moved supply. REF and DIV come from clean drivers.
vsup vdd 0 {vdd + dpump}
Vclocks vddclk 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} {first} 20p 20p {period/2-20p} {period})
Nrefp1 refmid refsrc vddclk vddclk pmos_lvt l=20n nfin=4
Nrefn1 refmid refsrc 0 0 nmos_lvt l=20n nfin=4
Nrefp2 ref refmid vddclk vddclk pmos_lvt l=20n nfin=10
Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=10
Vdivsrc divsrc 0 pulse(0 {vdd} {first+skew} 20p 20p {period/2-20p} {period})
Ndivp1 divmid divsrc vddclk vddclk pmos_lvt l=20n nfin=4
Ndivn1 divmid divsrc 0 0 nmos_lvt l=20n nfin=4
Ndivp2 div divmid vddclk vddclk pmos_lvt l=20n nfin=10
Ndivn2 div divmid 0 0 nmos_lvt l=20n nfin=10

* static controls, logic levels from the clean supply
Ven en 0 {vdd}
Vicp0 icp0 0 {b0*vdd}
Vicp1 icp1 0 {b1*vdd}
Vicp2 icp2 0 {b2*vdd}
Vicp3 icp3 0 {b3*vdd}
Vicp4 icp4 0 {b4*vdd}
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0

xbias en ibcp pceil nceil vdd 0 dahtex_bias
xpfd ref div up upb dn dnb vdd 0 dahtex_pfd
xcp up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 hold step0 step1 ibcp vdd 0 dahtex_cp

* filter, its common mode moved by cm from the clean VDD/2
Vsensep outp filterp 0
Vsensen outn filtern 0
xlpf filterp filtern vdd 0 dahtex_lpf
.ic v(filterp)={vdd/2+cm} v(xlpf.zerop)={vdd/2+cm} v(filtern)={vdd/2+cm} v(xlpf.zeron)={vdd/2+cm}

Cw_ibcp ibcp 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
.param cdiv_pins=0.938f cdiv_wire=1.344f
.param cdiv_logic={cdiv_pins+cdiv_wire*cwire/0.15e-15}
Cw_div div 0 {cwire}
Cw_divmid divmid 0 {cwire}
Cdiv_logic div 0 {cdiv_logic}
Cw_ref ref 0 {cwire}
Cw_refmid refmid 0 {cwire}
Cref_match ref 0 {cdiv_logic}

.ic v(xpfd.stateup)=1m v(xpfd.statedn)=1m

.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9 gminsteps=0 noopiter

* The first cycle settles the dump nodes from the operating point, and the charge into each
* side is taken over the cycles after it, in fC a cycle.
.csparam first={first} period={period} cycles={cycles} step={step}
.control
let start = first + period/2
let stop = start + cycles*period
set start = "$&start"
set stop = "$&stop"
set step = "$&step"
tran $step $stop 0 $step
meas tran chargep integ i(vsensep) from=$start to=$stop
meas tran chargen integ i(vsensen) from=$start to=$stop
let common = (chargep + chargen)/2/cycles*1e15
let differential = (chargep - chargen)/2/cycles*1e15
echo "cmfb_common_fc = $&common"
echo "cmfb_differential_fc = $&differential"
.endc
.end
