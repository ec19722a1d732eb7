* Dahtex hold ladder taps and their resistance seen from the filter nodes
.param s0=0 s1=0

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
xbias en ibcp pceil nceil vdd 0 dahtex_bias

Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vicp4 icp4 0 0
Vicp5 icp5 0 {vdd}
Vhold hold 0 {vdd}
Vstep0 step0 0 {s0*vdd}
Vstep1 step1 0 {s1*vdd}

* each output held by a source that is moved by 10 mV
Voutp outp 0 0.35
Voutn outn 0 0.35

xcp up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 icp5 hold step0 step1 ibcp vdd 0 dahtex_cp
Cw_ibcp ibcp 0 {cwire}
.options rshunt=1e9

* Each output is moved to its open tap voltage by three Newton steps. The resistance
* is the current's move for 10 mV on that output alone, the other held.
.control
foreach code 0 1 2
  if $code = 0
    alterparam s0=0
    alterparam s1=0
  end
  if $code = 1
    alterparam s0=1
    alterparam s1=0
  end
  if $code = 2
    alterparam s0=0
    alterparam s1=1
  end
  reset
  set vp = 0.35
  set vn = 0.35
  foreach pass 1 2 3 4
    alter voutp dc = $vp
    alter voutn dc = $vn
    op
    let current = i(voutp)
    set ip0 = "$&current"
    let current = i(voutn)
    set in0 = "$&current"
    let moved = $vp + 0.01
    alter voutp dc = $&moved
    op
    let r = 0.01/($ip0 - i(voutp))
    set rp = "$&r"
    alter voutp dc = $vp
    let moved = $vn + 0.01
    alter voutn dc = $&moved
    op
    let r = 0.01/($in0 - i(voutn))
    set rn = "$&r"
    let next = $vp + $ip0*$rp
    set vp = "$&next"
    let next = $vn + $in0*$rn
    set vn = "$&next"
  end
  let tapp = ($vp - v(vdd)/2)*1000
  let tapn = ($vn - v(vdd)/2)*1000
  echo tap_p_mv_$code = $&tapp
  echo tap_n_mv_$code = $&tapn
  echo tap_p_ohm_$code = $rp
  echo tap_n_ohm_$code = $rn
end
.endc
.end
