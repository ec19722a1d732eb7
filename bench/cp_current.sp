* Dahtex charge pump currents and output resistance
.param code=32 up=1 dn=0
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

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
Vicp5 icp5 0 {b5*vdd}
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0

* outputs held apart
Voutp outp 0 {vdd/2+0.125}
Voutn outn 0 {vdd/2-0.125}

x1 up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 icp5 hold step0 step1 ibcp vdd 0 dahtex_cp

.options abstol=1e-10 vntol=1e-5 rshunt=1e9

.control

* UP on then DN on, OUTP high and OUTN low
foreach c 1 32 63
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

* output resistance at the lock points
* The outputs move in opposite directions, as the lock offsets hold them, so that the
* two CMFB pairs cancel. The source is read on OUTP and the sink on OUTN, each over +-5 mV,
* low, mid and high naming the level of the output that the device drives.
alterparam code=32
alterparam up=1
alterparam dn=0
reset
op
let mid = v(vdd)/2
set mid = "$&mid"
set sides = ( low mid high )
set mirrored = ( high mid low )
foreach k 1 2 3
  let plow = $mid + ($k - 2)*0.125 - 0.005
  let phigh = plow + 0.01
  let nlow = 2*$mid - phigh
  let nhigh = 2*$mid - plow
  set plow = "$&plow"
  set phigh = "$&phigh"
  set nlow = "$&nlow"
  set nhigh = "$&nhigh"
  alter voutp dc = $plow
  alter voutn dc = $nhigh
  op
  let sourcelow = i(voutp)
  let sinkhigh = -i(voutn)
  set sourcelow = "$&sourcelow"
  set sinkhigh = "$&sinkhigh"
  alter voutp dc = $phigh
  alter voutn dc = $nlow
  op
  let sourcemean = ($sourcelow + i(voutp))/2
  let sinkmean = ($sinkhigh - i(voutn))/2
  let rsource = 0.01/($sourcelow - i(voutp))
  let rsink = 0.01/($sinkhigh + i(voutn))
  let rsourcek = rsource/1000
  let rsinkk = rsink/1000
  let easource = rsource*sourcemean
  let easink = rsink*sinkmean
  echo rout_source_kohm_$sides[$k] = $&rsourcek
  echo rout_sink_kohm_$mirrored[$k] = $&rsinkk
  echo early_source_v_$sides[$k] = $&easource
  echo early_sink_v_$mirrored[$k] = $&easink
end
print v(x1.vbp) v(x1.vbn) v(x1.uppdrain) v(x1.uppmid) v(x1.upndrain) v(x1.upnmid) v(x1.vref) v(ibcp)

* differential current with UP and DN both on, as in the reset overlap, at each lock offset
* Its change from the common mode, over the overlap, is the charge that the outputs' offset
* leaves in every cycle.
alterparam up=1
alterparam dn=1
reset
set offsets = ( m250 p000 p250 )
foreach k 1 2 3
  let plevel = $mid + ($k - 2)*0.125
  let nlevel = 2*$mid - plevel
  set plevel = "$&plevel"
  set nlevel = "$&nlevel"
  alter voutp dc = $plevel
  alter voutn dc = $nlevel
  op
  let both = (i(voutp) - i(voutn))/2*1e6
  let common = (i(voutp) + i(voutn))/2*1e6
  echo overlap_diff_ua_$offsets[$k] = $&both
  echo overlap_common_ua_$offsets[$k] = $&common
end

* headroom at code 63, each output at its far lock point against the common mode
alterparam code=63
alterparam up=1
alterparam dn=0
reset
alter voutp dc = $mid
alter voutn dc = $mid
op
let sourcemid = i(voutp)
let sinkmid = -i(voutn)
set sourcemid = "$&sourcemid"
set sinkmid = "$&sinkmid"
let far = $mid + 0.125
let near = $mid - 0.125
set far = "$&far"
set near = "$&near"
alter voutp dc = $far
alter voutn dc = $near
op
let sourcedrop = (1 - i(voutp)/$sourcemid)*100
let sinkdrop = (1 + i(voutn)/$sinkmid)*100
echo headroom_source_drop_pct_63 = $&sourcedrop
echo headroom_sink_drop_pct_63 = $&sinkdrop
print v(x1.uppdrain) v(x1.uppmid) v(x1.upndrain) v(x1.upnmid)
.endc
.end
