* Dahtex PFD and divider edge noise, each last stage held at its switching point
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vref ref 0 0
Vpre pre_out 0 0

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

* the routed logic's clock buffer and wire on DIV, the wire part following cwire
.param cdiv_pins=0.938f cdiv_wire=1.344f
.param cdiv_logic={cdiv_pins+cdiv_wire*cwire/0.15e-15}
Cdiv_logic div 0 {cdiv_logic}

* each last stage's input
Vforceup xpfd.xref.inv 0 dc {vdd} ac 1
Vforcedn xpfd.xdiv.inv 0 dc {vdd} ac 1
Vforcediv xcounters.divb 0 dc {vdd} ac 1

.options abstol=1e-10 vntol=1e-5 rshunt=1e9

.csparam supply={vdd}
.control
set supply = "$&supply"
let half = supply/2
set half = "$&half"

* up: the switching point on a 10 mV sweep, then on a 0.5 mV sweep within 20 mV of it
dc vforceup 0 $supply 10m
meas dc coarse when v(up)=$half
let low = 0.5m*floor(coarse/0.5m) - 20m
let high = low + 40m
set low = "$&low"
set high = "$&high"
destroy all
dc vforceup $low $high 0.5m
meas dc up_switch_v when v(up)=$half
set switch = "$&up_switch_v"
destroy all
alter vforceup dc = $switch
op
let level = v(up)
echo up_level_v = $&level
destroy all
noise v(up) vforceup dec 10 10k 1t
setplot previous
wrdata edge_up.txt onoise_spectrum
destroy all
alter vforceup dc = $supply

* dn: the switching point on a 10 mV sweep, then on a 0.5 mV sweep within 20 mV of it
dc vforcedn 0 $supply 10m
meas dc coarse when v(dn)=$half
let low = 0.5m*floor(coarse/0.5m) - 20m
let high = low + 40m
set low = "$&low"
set high = "$&high"
destroy all
dc vforcedn $low $high 0.5m
meas dc dn_switch_v when v(dn)=$half
set switch = "$&dn_switch_v"
destroy all
alter vforcedn dc = $switch
op
let level = v(dn)
echo dn_level_v = $&level
destroy all
noise v(dn) vforcedn dec 10 10k 1t
setplot previous
wrdata edge_dn.txt onoise_spectrum
destroy all
alter vforcedn dc = $supply

* div: the switching point on a 10 mV sweep, then on a 0.5 mV sweep within 20 mV of it
dc vforcediv 0 $supply 10m
meas dc coarse when v(div)=$half
let low = 0.5m*floor(coarse/0.5m) - 20m
let high = low + 40m
set low = "$&low"
set high = "$&high"
destroy all
dc vforcediv $low $high 0.5m
meas dc div_switch_v when v(div)=$half
set switch = "$&div_switch_v"
destroy all
alter vforcediv dc = $switch
op
let level = v(div)
echo div_level_v = $&level
destroy all
noise v(div) vforcediv dec 10 10k 1t
setplot previous
wrdata edge_div.txt onoise_spectrum
destroy all
alter vforcediv dc = $supply
.endc
.end
