* Dahtex PFD dead zone and sign, pump as load
.param skew=0
.param period=4n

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

x1 ref div up upb dn dnb vdd 0 dahtex_pfd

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

.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9 maxstep=1p

.control
foreach s 20 6 3 1 0
  alterparam skew={-$s*1e-12}
  reset
  tran 0.5p 4.8n
  meas tran qp integ i(voutp) from=0.9n to=4.8n
  meas tran qn integ i(voutn) from=0.9n to=4.8n
  let net = (qp - qn)*1e15
  echo net_charge_fc_div_early_$s = $&net
end
foreach s 1 3 6 20
  alterparam skew={$s*1e-12}
  reset
  tran 0.5p 4.8n
  meas tran qp integ i(voutp) from=0.9n to=4.8n
  meas tran qn integ i(voutn) from=0.9n to=4.8n
  let net = (qp - qn)*1e15
  echo net_charge_fc_ref_early_$s = $&net
end
.endc
.end
