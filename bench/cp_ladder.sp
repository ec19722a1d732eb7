* Dahtex hold ladder: held control and source resistance at STEP 0, 1 and 2
.param probe=1u
.param code=32
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}

* pump idle and held on the ladder
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhold hold 0 {vdd}
Vstep0 step0 0 0
Vstep1 step1 0 0
Vicp0 icp0 0 {b0*vdd}
Vicp1 icp1 0 {b1*vdd}
Vicp2 icp2 0 {b2*vdd}
Vicp3 icp3 0 {b3*vdd}
Vicp4 icp4 0 {b4*vdd}
Vicp5 icp5 0 {b5*vdd}

xbias en ibcp pceil nceil vdd 0 dahtex_bias
xcp up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 icp5 hold step0 step1 ibcp vdd 0 dahtex_cp
xlpf outp outn vdd 0 dahtex_lpf
Iprobep 0 outp 0
Iproben 0 outn 0

Cw_ibcp ibcp 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

.options abstol=1e-10 vntol=1e-5 rshunt=1e9

* ladder_ohms is half the differential resistance, which each side's filter sees while the
* control moves differentially. ladder_single_ohms is OUTP's alone with OUTN on its tap.
.csparam probe={probe} supply={vdd}
.control
set probe = "$&probe"
set supply = "$&supply"
foreach step 0 1 2
  alter vstep0 dc = 0
  alter vstep1 dc = 0
  if $step = 1
    alter vstep0 dc = $supply
  end
  if $step = 2
    alter vstep1 dc = $supply
  end
  alter iprobep dc = 0
  alter iproben dc = 0
  op
  let held = v(outp) - v(outn)
  let positive = v(outp)
  echo ladder_v_$step = $&held
  set held = "$&held"
  set positive = "$&positive"
  alter iprobep dc = $probe
  alter iproben dc = -$probe
  op
  let differential = (v(outp) - v(outn) - $held) / $probe / 2
  echo ladder_ohms_$step = $&differential
  alter iproben dc = 0
  op
  let single = (v(outp) - $positive) / $probe
  echo ladder_single_ohms_$step = $&single
end
.endc
.end
