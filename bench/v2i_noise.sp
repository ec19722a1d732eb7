* Dahtex bias and V2I current noise into the ring, IRING held at the running ring's level
.param vdiff=0 upper=0.05 lower=-0.05 iring=0.39
* refnoise=1 adds the ring reference's switched capacitors' noise, which is left out by default
.param refnoise=0

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vcp vcp 0 dc {vdd/2+vdiff/2} ac 1
Vcn vcn 0 dc {vdd/2-vdiff/2}
Viring iring 0 dc {iring}
Hsense sense 0 viring 1
xbias en ibcp pceil nceil vdd 0 dahtex_bias
xldo en 0 nceil vreg vreg vdd 0 dahtex_ldo
xringref 0 en 0 pceil pfloor vreg 0 dahtex_ringref_mean refnoise={refnoise}
xv2i vcp vcn iring pfloor 0 vreg 0 dahtex_v2i

* pump pin
Npump ibcp ibcp 0 0 nmos_lvt l=20n nfin=2

Cw_ibcp ibcp 0 {cwire}
Cw_pfloor pfloor 0 {cwire}
Cw_pceil pceil 0 {cwire}
Cw_nceil nceil 0 {cwire}
Cw_iring iring 0 {cwire}
Cw_vreg vreg 0 {cwire}

.options abstol=1e-10 vntol=1e-5 rshunt=1e10

* the current at the control, at the upper and lower controls, then the noise at the control
.csparam supply={vdd} vdiff={vdiff} upper={upper} lower={lower}
.control
op
let current = i(viring)
echo v2i_a = $&current
let level = supply/2 + upper/2
set positive = "$&level"
let level = supply/2 - upper/2
set negative = "$&level"
alter vcp dc = $positive
alter vcn dc = $negative
op
let current = i(viring)
echo v2i_upper_a = $&current
let level = supply/2 + lower/2
set positive = "$&level"
let level = supply/2 - lower/2
set negative = "$&level"
alter vcp dc = $positive
alter vcn dc = $negative
op
let current = i(viring)
echo v2i_lower_a = $&current
let level = supply/2 + vdiff/2
set positive = "$&level"
let level = supply/2 - vdiff/2
set negative = "$&level"
alter vcp dc = $positive
alter vcn dc = $negative
noise v(sense) vcp dec 5 10k 100meg
setplot previous
wrdata v2i.txt onoise_spectrum
.endc
.end
