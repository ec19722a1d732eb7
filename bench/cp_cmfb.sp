* Dahtex pump common-mode feedback in lock, driven from the PFD
.param code=24 cm=0 skew=2p step=2p
.param first=20p period=4n cycles=4 offset=0.05
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

Vsupply vdd 0 {vdd}

* REF and DIV through two inverters each, DIV a little late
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

* filter with its common mode moved by cm
Vsensep outp filterp 0
Vsensen outn filtern 0
xlpf filterp filtern vdd 0 dahtex_lpf
.ic v(filterp)={vdd/2+cm} v(xlpf.zerop)={vdd/2+cm} v(filtern)={vdd/2+cm} v(xlpf.zeron)={vdd/2+cm}

* wires between blocks
Cw_ibcp ibcp 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

* the routed logic's clock buffer and wire on DIV, and the same on REF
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

* The first cycle settles the dump nodes from the operating point, so the charge is taken
* from the middle of it over the next cycles. The filter's common-mode capacitance is its
* two capacitors a side, as netlisted in the filter cell.
.csparam first={first} period={period} cycles={cycles} offset={offset} step={step}
.csparam cfilter={(32p+0.4p)*cscale}
.control
let start = first + period/2
let stop = start + cycles*period
set start = "$&start"
set stop = "$&stop"
set step = "$&step"
let offsetmv = offset*1000
echo cm_offset_mv = $&offsetmv
set sides = ( low mid high )
foreach k 1 2 3
  let level = ($k - 2)*offset
  alterparam cm=$&level
  reset
  tran $step $stop 0 $step
  meas tran chargep integ i(vsensep) from=$start to=$stop > /dev/null
  meas tran chargen integ i(vsensen) from=$start to=$stop > /dev/null
  let charge = (chargep + chargen)/2/cycles*1e15
  echo cm_charge_fc_$sides[$k] = $&charge
  set charge_$sides[$k] = "$&charge"
end

* The loop removes a share of the error each cycle, and the rest settles to where the
* CMFB's correction cancels the leakage. Both come from the line through the three charges.
let gain = ($charge_high - $charge_low)/(2*offset)*1e-15
let share = -gain/cfilter
let tau = 1/share
let rest = -$charge_mid*1e-15/gain*1000
let after100 = rest + (offset*1000 - rest)*(1 - share)^100
let after1000 = rest + (offset*1000 - rest)*(1 - share)^1000
let bend = (($charge_high - $charge_mid) - ($charge_mid - $charge_low))/($charge_high - $charge_low)
echo cm_tau_cycles = $&tau
echo cm_rest_mv = $&rest
echo cm_error_mv_100 = $&after100
echo cm_error_mv_1000 = $&after1000
echo cm_bend = $&bend
.endc
.end
