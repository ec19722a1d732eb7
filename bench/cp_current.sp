* Dahtex charge pump currents and output resistance
.param code=16 up=1 dn=0
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

Vsupply vdd 0 {vdd}

* pump bias from the bias block
Ven en 0 {vdd}
xbias en ibcp pceil nceil vdd 0 dahtex_bias
Cw_ibcp ibcp 0 {cwire}

* static controls
Vup up 0 {up*vdd}
Vupb upb 0 {(1-up)*vdd}
Vdn dn 0 {dn*vdd}
Vdnb dnb 0 {(1-dn)*vdd}
Vicp0 icp0 0 {b0*vdd}
Vicp1 icp1 0 {b1*vdd}
Vicp2 icp2 0 {b2*vdd}
Vicp3 icp3 0 {b3*vdd}
Vicp4 icp4 0 {b4*vdd}
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0

* outputs held apart
Voutp outp 0 {vdd/2+0.125}
Voutn outn 0 {vdd/2-0.125}

x1 up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 hold step0 step1 ibcp vdd 0 dahtex_cp

.control

* UP on then DN on, OUTP high and OUTN low
foreach c 1 16 31
  alterparam code=$c
  alterparam up=1
  alterparam dn=0
  reset
  op
  let upsource = i(voutp)*1e6
  let upsink = -i(voutn)*1e6
  set upsource = "$&upsource"
  set upsink = "$&upsink"
  alterparam up=0
  alterparam dn=1
  reset
  op
  let dnsource = i(voutn)*1e6
  let dnsink = -i(voutp)*1e6
  let mismatch = ($upsource + $upsink) - (dnsource + dnsink)
  echo up_source_ua_$c = $upsource
  echo up_sink_ua_$c = $upsink
  echo dn_source_ua_$c = $&dnsource
  echo dn_sink_ua_$c = $&dnsink
  echo diff_mismatch_ua_$c = $&mismatch
end

* output resistance, 0.2 V across source and switch, common mode fixed
alterparam code=16
alterparam up=1
alterparam dn=0
reset
op
let plow = v(vdd) - 0.21
let phigh = v(vdd) - 0.19
let nlow = v(vdd) - phigh
let nhigh = v(vdd) - plow
set nlow = "$&nlow"
set nhigh = "$&nhigh"
set plow = "$&plow"
set phigh = "$&phigh"
alter voutp dc = $plow
alter voutn dc = $nhigh
op
let isource = i(voutp)
let isink = -i(voutn)
set isource = "$&isource"
set isink = "$&isink"
alter voutp dc = $phigh
alter voutn dc = $nlow
op
let rsource = 0.02/($isource - i(voutp))
let rsink = 0.02/($isink + i(voutn))
let rsourcek = rsource/1000
let rsinkk = rsink/1000
let easource = rsource*i(voutp)
let easink = -rsink*i(voutn)
print v(x1.vbp) v(x1.vbn) v(x1.uppdrain) v(x1.uppmid) v(x1.upndrain) v(x1.upnmid) v(x1.vref) v(ibcp)
echo rout_source_kohm = $&rsourcek
echo rout_sink_kohm = $&rsinkk
echo early_source_v = $&easource
echo early_sink_v = $&easink
.endc
.end
