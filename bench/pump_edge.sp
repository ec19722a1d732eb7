* Dahtex pump charge from one reference edge at three lock offsets
.param code=32 vdiff=0 offset=0 pulses=1
.param lock=0.25 skew=20p slope=1
.param first=20p period=4n window=200p tail=50p
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

Vsupply vdd 0 {vdd}

* REF and DIV through two inverters each, on their own supply
* Both last inverters are the counters' DIV output stage and both carry DIV's load from the
* logic, so the two paths' delays match and the offset between the sources is the offset at the PFD.
Vclocks vddclk 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {pulses*vdd} {first} 20p 20p {period/2-20p} {period})
Nrefp1 refmid refsrc vddclk vddclk pmos_lvt l=20n nfin=4
Nrefn1 refmid refsrc 0 0 nmos_lvt l=20n nfin=4
Nrefp2 ref refmid vddclk vddclk pmos_lvt l=20n nfin=10
Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=10
Vdivsrc divsrc 0 pulse(0 {pulses*vdd} {first+offset} 20p 20p {period/2-20p} {period})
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

* filter preset to the lock offset
Vsensep outp filterp 0
Vsensen outn filtern 0
xlpf filterp filtern vdd 0 dahtex_lpf
.ic v(filterp)={vdd/2+vdiff/2} v(xlpf.zerop)={vdd/2+vdiff/2} v(filtern)={vdd/2-vdiff/2} v(xlpf.zeron)={vdd/2-vdiff/2}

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

.ic v(xpfd.stateup)=1m v(xpfd.statedn)=1m

* idle state without pulses
* With no REF or DIV edge nothing resets the flip-flops, so the operating point of the
* leakage run can land on either state of each, or between them. Both are held clear
* while pulses is 0, and the resistors are 1e15 ohm in every run with pulses.
Ridleup xpfd.stateup 0 {10k+1e15*pulses}
Ridledn xpfd.statedn 0 {10k+1e15*pulses}

* Source stepping finds the operating point in 60 to 240 iterations, where dynamic gmin
* stepping took about 700, and gives the same charges within 1e-5 fC. A fixed 20 steps
* failed at ss (leakage) and ff (seed 9), so it stays dynamic.
.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9 maxstep=1p gminsteps=0 noopiter

* Each run integrates the sense currents over the window and carries the current at its
* end over the rest of the reference cycle, because the off-state leakage at 125 C is
* tens of nA.
.csparam first={first} period={period} window={window} tail={tail} lock={lock} skew={skew} slope={slope}
.control
let stop = first + window
let from = stop - tail
let rest = period - stop
let high = lock
let low = -lock
let late = skew
let early = -skew

* lock offsets at zero REF to DIV offset
alterparam vdiff=0
alterparam offset=0
reset
tran 1p $&stop
meas tran chargep integ i(vsensep) from=0 to=$&stop > /dev/null
meas tran chargen integ i(vsensen) from=0 to=$&stop > /dev/null
meas tran tailp avg i(vsensep) from=$&from to=$&stop > /dev/null
meas tran tailn avg i(vsensen) from=$&from to=$&stop > /dev/null
let charge = ((chargep - chargen) + (tailp - tailn)*rest)/2*1e15
let current = (tailp - tailn)/2*1e9
echo charge_fc_zero = $&charge
echo tail_na_zero = $&current
let half = v(vdd)[0]/2
meas tran uprise when v(up)=$&half rise=1 > /dev/null
meas tran upfall when v(up)=$&half fall=1 > /dev/null
meas tran dnrise when v(dn)=$&half rise=1 > /dev/null
meas tran dnfall when v(dn)=$&half fall=1 > /dev/null
let later = (uprise + dnrise + abs(uprise - dnrise))/2
let earlier = (upfall + dnfall - abs(upfall - dnfall))/2
let overlap = (earlier - later)*1e12
echo overlap_ps = $&overlap

alterparam vdiff=$&high
reset
tran 1p $&stop
meas tran chargep integ i(vsensep) from=0 to=$&stop > /dev/null
meas tran chargen integ i(vsensen) from=0 to=$&stop > /dev/null
meas tran tailp avg i(vsensep) from=$&from to=$&stop > /dev/null
meas tran tailn avg i(vsensen) from=$&from to=$&stop > /dev/null
let charge = ((chargep - chargen) + (tailp - tailn)*rest)/2*1e15
let current = (tailp - tailn)/2*1e9
echo charge_fc_high = $&charge
echo tail_na_high = $&current

alterparam vdiff=$&low
reset
tran 1p $&stop
meas tran chargep integ i(vsensep) from=0 to=$&stop > /dev/null
meas tran chargen integ i(vsensen) from=0 to=$&stop > /dev/null
meas tran tailp avg i(vsensep) from=$&from to=$&stop > /dev/null
meas tran tailn avg i(vsensen) from=$&from to=$&stop > /dev/null
let charge = ((chargep - chargen) + (tailp - tailn)*rest)/2*1e15
let current = (tailp - tailn)/2*1e9
echo charge_fc_low = $&charge
echo tail_na_low = $&current

* charge slope from DIV late and early at the common mode
if slope > 0
  alterparam vdiff=0
  alterparam offset=$&late
  reset
  tran 1p $&stop
  meas tran chargep integ i(vsensep) from=0 to=$&stop > /dev/null
  meas tran chargen integ i(vsensen) from=0 to=$&stop > /dev/null
  meas tran tailp avg i(vsensep) from=$&from to=$&stop > /dev/null
  meas tran tailn avg i(vsensen) from=$&from to=$&stop > /dev/null
  let charge = ((chargep - chargen) + (tailp - tailn)*rest)/2*1e15
  echo charge_fc_late = $&charge

  alterparam offset=$&early
  reset
  tran 1p $&stop
  meas tran chargep integ i(vsensep) from=0 to=$&stop > /dev/null
  meas tran chargen integ i(vsensen) from=0 to=$&stop > /dev/null
  meas tran tailp avg i(vsensep) from=$&from to=$&stop > /dev/null
  meas tran tailn avg i(vsensen) from=$&from to=$&stop > /dev/null
  let charge = ((chargep - chargen) + (tailp - tailn)*rest)/2*1e15
  echo charge_fc_early = $&charge
end
.endc
.end
