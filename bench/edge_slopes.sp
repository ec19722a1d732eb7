* Dahtex PFD and divider edges: one REF edge and one prescaler edge through the last stages
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}

* REF and the prescaler's output through two inverters each, on their own supply
Vclocks vddclk 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} 300p 20p 20p 1n 4n)
Nrefp1 refmid refsrc vddclk vddclk pmos_lvt l=20n nfin=4
Nrefn1 refmid refsrc 0 0 nmos_lvt l=20n nfin=4
Nrefp2 ref refmid vddclk vddclk pmos_lvt l=20n nfin=4
Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=4
Vpresrc presrc 0 pulse(0 {vdd} 300p 20p 20p 380p 800p)
Nprep1 premid presrc vddclk vddclk pmos_lvt l=20n nfin=4
Npren1 premid presrc 0 0 nmos_lvt l=20n nfin=4
Nprep2 pre_out premid vddclk vddclk pmos_lvt l=20n nfin=4
Npren2 pre_out premid 0 0 nmos_lvt l=20n nfin=4

* the divider's last stage and the PFD driving the pump, the filter nodes held
Vpsel psel 0 {vdd}
Vs0 s0 0 {vdd}
Vs1 s1 0 0
Vs2 s2 0 0
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0
Voutp outp 0 {vdd/2}
Voutn outn 0 {vdd/2}
xcounters pre_out psel s0 s1 s2 mc div vdd 0 dahtex_counters
xpfd ref div up upb dn dnb vdd 0 dahtex_pfd
xbias en ibcp pceil nceil vdd 0 dahtex_bias
xcp up upb dn dnb outp outn 0 0 0 0 0 vdd hold step0 step1 ibcp vdd 0 dahtex_cp
Cw_div div 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_pre_out pre_out 0 {cwire}

* the routed logic's clock buffer and wire on DIV, the wire part following cwire
.param cdiv_pins=0.938f cdiv_wire=1.344f
.param cdiv_logic={cdiv_pins+cdiv_wire*cwire/0.15e-15}
Cdiv_logic div 0 {cdiv_logic}

.ic v(xcounters.q1b)={vdd} v(xcounters.q2)=0 v(xcounters.q3b)={vdd} v(pre_out)=0
.ic v(xpfd.stateup)=1m v(xpfd.statedn)=1m
.options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9
.tran 0.5p 500p 0 0.5p

.control
set wr_singlescale
run
wrdata edges.txt v(up) v(dn) v(div)
.endc
.end
