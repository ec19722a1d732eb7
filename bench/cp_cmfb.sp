* Dahtex charge pump common-mode feedback, filter attached
* UP and DN are both held on, the state that the reset overlap gives for about
* 20 ps of every reference cycle, so in lock the common mode settles that much
* slower.
Vsupply vdd 0 {vdd}

* pump bias from the bias block
Ven en 0 {vdd}
xbias en ibcp pceil nceil vdd 0 dahtex_bias
Cw_ibcp ibcp 0 {cwire}

Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vicp4 icp4 0 {vdd}
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0

x1 up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 hold step0 step1 ibcp vdd 0 dahtex_cp
x2 outp outn vdd 0 dahtex_lpf

* common mode 0.1 V high, 0.1 V apart
.ic v(outp)=0.5 v(outn)=0.4 v(x2.zerop)=0.5 v(x2.zeron)=0.4

.options method=trap maxstep=1n
.tran 0.1n 2u uic

Bcm cm 0 v=(v(outp)+v(outn))*500-v(vdd)*500
Bdiff diff 0 v=(v(outp)-v(outn))*1000

* common-mode error from VDD/2
.meas tran cm_start_mv find v(cm) at=1n
.meas tran cm_200ns_mv find v(cm) at=0.2u
.meas tran cm_500ns_mv find v(cm) at=0.5u
.meas tran cm_end_mv find v(cm) at=1.99u
.meas tran cm_settle_10mv_s when v(cm)=10 fall=last
.meas tran diff_end_mv find v(diff) at=1.99u
.end
