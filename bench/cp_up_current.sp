* Dahtex pump current of one source pair with UP held, less the idle current
.param code=32 vdiff=0
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
xbias en ibcp pceil nceil vdd 0 dahtex_bias
Cw_ibcp ibcp 0 {cwire}

Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vicp0 icp0 0 {b0*vdd}
Vicp1 icp1 0 {b1*vdd}
Vicp2 icp2 0 {b2*vdd}
Vicp3 icp3 0 {b3*vdd}
Vicp4 icp4 0 {b4*vdd}
Vicp5 icp5 0 {b5*vdd}
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0

* outputs held at the control
Voutp outp 0 {vdd/2+vdiff/2}
Voutn outn 0 {vdd/2-vdiff/2}

xcp up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 icp5 hold step0 step1 ibcp vdd 0 dahtex_cp

.options abstol=1e-10 vntol=1e-5 rshunt=1e9

.control
op
let active = (i(voutp) - i(voutn))/2
set active = "$&active"
alter vup dc = 0
alter vupb dc = v(vdd)
op
let idle = (i(voutp) - i(voutn))/2
let current = $active - idle
echo up_current_a = $&current
.endc
.end
