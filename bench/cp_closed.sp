* Dahtex PFD, charge pump and filter with REF leading DIV by 200 ps
Vsupply vdd 0 {vdd}

* pump bias from the bias block
Ven en 0 {vdd}
xbias en ibcp pceil nceil vdd 0 dahtex_bias
Cw_ibcp ibcp 0 {cwire}

* REF through 1 kohm, DIV from the counters' DIV output stage 200 ps later
Vref refsrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref refsrc ref 1k
Vdivin divin 0 pulse({vdd} 0 1.2n 15p 15p 1.985n 4n)
Ndivp div divin vdd vdd pmos_lvt l=20n nfin=10
Ndivn div divin 0 0 nmos_lvt l=20n nfin=10

Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vicp4 icp4 0 0
Vicp5 icp5 0 {vdd}
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0

x1 ref div up upb dn dnb vdd 0 dahtex_pfd
x2 up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 icp5 hold step0 step1 ibcp vdd 0 dahtex_cp
x3 outp outn vdd 0 dahtex_lpf

* the routed logic's clock buffer and wire on DIV, the wire part following cwire
.param cdiv_pins=0.938f cdiv_wire=1.344f
.param cdiv_logic={cdiv_pins+cdiv_wire*cwire/0.15e-15}
Cw_div div 0 {cwire}
Cdiv_logic div 0 {cdiv_logic}

* the same on REF, whose clock buffer is a BUFx8 over 3.20 fF of wire
.param cref_pins=0.938f cref_wire=3.20f
.param cref_logic={cref_pins+cref_wire*cwire/0.15e-15}
Cw_ref ref 0 {cwire}
Cref_logic ref 0 {cref_logic}

* filter starts at the common mode
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(x3.zerop)={vdd/2} v(x3.zeron)={vdd/2}

Bdiff diff 0 v=(v(outp)-v(outn))*1000
Bcapdiff capdiffuv 0 v=(v(x3.zerop)-v(x3.zeron))*1e6
Bcm cm 0 v=(v(outp)+v(outn))*500-v(vdd)*500

.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9 maxstep=1p
.tran 0.5p 17n

* differential on the filter capacitors just before each REF edge
.meas tran cap_diff_1_uv find v(capdiffuv) at=0.95n
.meas tran cap_diff_2_uv find v(capdiffuv) at=4.95n
.meas tran cap_diff_3_uv find v(capdiffuv) at=8.95n
.meas tran cap_diff_4_uv find v(capdiffuv) at=12.95n
.meas tran cap_diff_5_uv find v(capdiffuv) at=16.95n
.meas tran out_diff_5_mv find v(diff) at=16.95n
.meas tran cm_5_mv find v(cm) at=16.95n
.meas tran step_uv_per_cycle param='(cap_diff_5_uv-cap_diff_2_uv)/3'
.meas tran upwidth trig v(up) val={vdd/2} rise=3 targ v(up) val={vdd/2} fall=3
.meas tran dnwidth trig v(dn) val={vdd/2} rise=3 targ v(dn) val={vdd/2} fall=3
.meas tran up_width_ps param='upwidth*1e12'
.meas tran dn_width_ps param='dnwidth*1e12'
.end
