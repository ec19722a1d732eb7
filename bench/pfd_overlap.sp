* Dahtex PFD reset overlap and dead zone, pump as load
.param skew=0
.param period=4n von=0.15

Vsupply vdd 0 {vdd}

* pump bias from the bias block
Ven en 0 {vdd}
xbias en ibcp pceil nceil vdd 0 dahtex_bias
Cw_ibcp ibcp 0 {cwire}

* reference through 1 kohm, divider from the counters' DIV output stage
Vref refsrc 0 pulse(0 {vdd} 1n 20p 20p {period/2-20p} {period})
Rref refsrc ref 1k
Vdivin divin 0 pulse({vdd} 0 {1n+skew} 15p 15p {period/2-15p} {period})
Ndivp div divin vdd vdd pmos_lvt l=20n nfin=10
Ndivn div divin 0 0 nmos_lvt l=20n nfin=10

Vpfdsupply vddpfd 0 {vdd}
x1 ref div up upb dn dnb vddpfd 0 dahtex_pfd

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

* pump load at code 32, outputs held at the common mode
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vicp4 icp4 0 0
Vicp5 icp5 0 {vdd}
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0
Voutp outp 0 {vdd/2}
Voutn outn 0 {vdd/2}
x2 up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 icp5 hold step0 step1 ibcp vdd 0 dahtex_cp

Bpump pumpua 0 v=-i(vsupply)*1e6
Bpfd pfdua 0 v=-i(vpfdsupply)*1e6

.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9 maxstep=1p
.tran 0.5p 13n

* third cycle
.meas tran uprise when v(up)={vdd/2} rise=3
.meas tran upfall when v(up)={vdd/2} fall=3
.meas tran dnrise when v(dn)={vdd/2} rise=3
.meas tran dnfall when v(dn)={vdd/2} fall=3
.meas tran upbfall when v(upb)={vdd/2} fall=3
.meas tran upwidth param='(upfall-uprise)*1e12'
.meas tran dnwidth param='(dnfall-dnrise)*1e12'
.meas tran overlap param='(min(upfall,dnfall)-max(uprise,dnrise))*1e12'

* steering pairs
* A steering switch is taken as on once its gate is von past the common mode, where
* a 32-fin switch carries about a tenth of the pump's current at tt. Each margin is the
* time from the switch that turns on reaching that level to the one that turns off
* leaving it, so a positive margin means the pair makes before it breaks.
.meas tran upon_p_r when v(upb)={vdd/2-von} fall=3
.meas tran upoff_p_r when v(up)={vdd/2-von} rise=3
.meas tran upon_p_f when v(up)={vdd/2-von} fall=3
.meas tran upoff_p_f when v(upb)={vdd/2-von} rise=3
.meas tran upon_n_r when v(up)={vdd/2+von} rise=3
.meas tran upoff_n_r when v(upb)={vdd/2+von} fall=3
.meas tran upon_n_f when v(upb)={vdd/2+von} rise=3
.meas tran upoff_n_f when v(up)={vdd/2+von} fall=3
.meas tran dnon_p_r when v(dnb)={vdd/2-von} fall=3
.meas tran dnoff_p_r when v(dn)={vdd/2-von} rise=3
.meas tran dnon_p_f when v(dn)={vdd/2-von} fall=3
.meas tran dnoff_p_f when v(dnb)={vdd/2-von} rise=3
.meas tran dnon_n_r when v(dn)={vdd/2+von} rise=3
.meas tran dnoff_n_r when v(dnb)={vdd/2+von} fall=3
.meas tran dnon_n_f when v(dnb)={vdd/2+von} rise=3
.meas tran dnoff_n_f when v(dn)={vdd/2+von} fall=3
.meas tran up_source_rise_margin_ps param='(upoff_p_r-upon_p_r)*1e12'
.meas tran up_source_fall_margin_ps param='(upoff_p_f-upon_p_f)*1e12'
.meas tran up_sink_rise_margin_ps param='(upoff_n_r-upon_n_r)*1e12'
.meas tran up_sink_fall_margin_ps param='(upoff_n_f-upon_n_f)*1e12'
.meas tran dn_source_rise_margin_ps param='(dnoff_p_r-dnon_p_r)*1e12'
.meas tran dn_source_fall_margin_ps param='(dnoff_p_f-dnon_p_f)*1e12'
.meas tran dn_sink_rise_margin_ps param='(dnoff_n_r-dnon_n_r)*1e12'
.meas tran dn_sink_fall_margin_ps param='(dnoff_n_f-dnon_n_f)*1e12'

* mid-rail skews, positive when the complement crosses after the output
.meas tran upbrise when v(upb)={vdd/2} rise=3
.meas tran dnbfall when v(dnb)={vdd/2} fall=3
.meas tran dnbrise when v(dnb)={vdd/2} rise=3
.meas tran upb_skew_rise_ps param='(upbfall-uprise)*1e12'
.meas tran upb_skew_fall_ps param='(upbrise-upfall)*1e12'
.meas tran dnb_skew_rise_ps param='(dnbfall-dnrise)*1e12'
.meas tran dnb_skew_fall_ps param='(dnbrise-dnfall)*1e12'
.meas tran charge_outp integ i(voutp) from=9n to=12.9n
.meas tran charge_outn integ i(voutn) from=9n to=12.9n
.meas tran net_charge_fc param='(charge_outp-charge_outn)*1e15'
.meas tran pump_supply_ua avg v(pumpua) from=9n to=12.9n
.meas tran pfd_supply_ua avg v(pfdua) from=9n to=12.9n
.end
