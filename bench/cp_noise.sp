* Dahtex pump output current noise, outputs held: UP and DN on as in the reset overlap, then UP alone
.param code=32 vdiff=0
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vup up 0 dc {vdd} ac 1
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0
Vicp0 icp0 0 {b0*vdd}
Vicp1 icp1 0 {b1*vdd}
Vicp2 icp2 0 {b2*vdd}
Vicp3 icp3 0 {b3*vdd}
Vicp4 icp4 0 {b4*vdd}
Vicp5 icp5 0 {b5*vdd}

* outputs held at the control, the differential current (i(OUTP) - i(OUTN)) / 2 sensed
Voutp outp 0 {vdd/2+vdiff/2}
Voutn outn 0 {vdd/2-vdiff/2}
Hp sensep 0 voutp 0.5
Hn sensen 0 voutn 0.5

xbias en ibcp pceil nceil vdd 0 dahtex_bias
xcp up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 icp5 hold step0 step1 ibcp vdd 0 dahtex_cp
Cw_ibcp ibcp 0 {cwire}

.options abstol=1e-10 vntol=1e-5 rshunt=1e9

.csparam supply={vdd}
.control
noise v(sensep,sensen) vup dec 5 10k 100meg
setplot previous
wrdata pump_both.txt onoise_spectrum
destroy all
set supply = "$&supply"
alter vdn dc = 0
alter vdnb dc = $supply
noise v(sensep,sensen) vup dec 5 10k 100meg
setplot previous
wrdata pump_up.txt onoise_spectrum
.endc
.end
