* Dahtex charge pump hold ladder and steps, filter attached
.param s0=0 s1=0 start=0.1

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
xbias en ibcp pceil nceil vdd 0 dahtex_bias
Cw_ibcp ibcp 0 {cwire}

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

x1 up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 icp5 hold step0 step1 ibcp vdd 0 dahtex_cp
x2 outp outn vdd 0 dahtex_lpf

* filter starts from the far side of each step
.ic v(outp)={vdd/2+start/2} v(outn)={vdd/2-start/2} v(x2.zerop)={vdd/2+start/2} v(x2.zeron)={vdd/2-start/2}

Bdiff diff 0 v=(v(outp)-v(outn))*1000
Bcm cm 0 v=(v(outp)+v(outn))*500-v(vdd)*500
Bcapdiff capdiff 0 v=(v(x2.zerop)-v(x2.zeron))*1000
Bsupply supplyua 0 v=-i(vsupply)*1e6

* The shunt holds the bias's stacked nodes at ff, as in the loop bench.
.options method=trap maxstep=1n rshunt=1e9

* The STEP code is changed between runs, not during one. A STEP edge during
* a hold run stops ngspice with a time step too small near the bias input,
* which is not solved yet.
.control
foreach code 0 1 2
  if $code = 0
    alterparam s0=0
    alterparam s1=0
    alterparam start=0.1
  end
  if $code = 1
    alterparam s0=1
    alterparam s1=0
    alterparam start=-0.1
  end
  if $code = 2
    alterparam s0=0
    alterparam s1=1
    alterparam start=0.1
  end
  reset
  tran 0.1n 1u uic
  meas tran d100 find v(diff) at=100n
  meas tran d300 find v(diff) at=300n
  meas tran dend find v(diff) at=990n
  meas tran capend find v(capdiff) at=990n
  meas tran cmend find v(cm) at=990n
  meas tran supply find v(supplyua) at=990n
  echo step_100ns_mv_$code = $&d100
  echo step_300ns_mv_$code = $&d300
  echo step_mv_$code = $&dend
  echo step_cap_mv_$code = $&capend
  echo step_cm_mv_$code = $&cmend
  echo hold_supply_ua_$code = $&supply
end
.endc
.end
