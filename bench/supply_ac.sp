* Dahtex supply paths: small-signal transfer from VDD, the rail and the control's common mode to the ring's current, IRING held

.param vdiff=0 iring=0.36
.param acvdd=0 accm=0 aciring=0 acrail=0

* VDD and the controls, each able to carry the tone
vsup VDD 0 dc {vdd} ac {acvdd}
ven EN 0 {vdd}
vcp VCP 0 dc {vdd/2 + vdiff/2} ac {accm}
vcn VCN 0 dc {vdd/2 - vdiff/2} ac {accm}

* IRING held at the running ring's level
viring IRING 0 dc {iring} ac {aciring}

* the ring's domain on the regulator's rail, as in the top level
xldo EN 0 NCEIL VREG VREG VDD 0 dahtex_ldo
xbias EN IBCP PCEIL NCEIL VDD 0 dahtex_bias
xringref 0 EN 0 PCEIL PFLOOR VREG 0 dahtex_ringref_mean
xv2i VCP VCN IRING PFLOOR 0 VREG 0 dahtex_v2i
Npump IBCP IBCP 0 0 nmos_lvt l=20n nfin=2

* A copy of the ring reference and the V2I on an ideal rail, for the ring current per volt of the
* rail alone. Erail copies VREG's operating point, so the copy sits where the regulator puts the
* rail, and only vrail carries a tone into it.
Erail RAILDC 0 VREG 0 1
vrail RAIL RAILDC dc 0 ac {acrail}
xbiasr EN IBCPR PCEILR NCEILR VDD 0 dahtex_bias
xringrefr 0 EN 0 PCEILR PFLOORR RAIL 0 dahtex_ringref_mean
xv2ir VCP VCN IRINGR PFLOORR 0 RAIL 0 dahtex_v2i
NpumpR IBCPR IBCPR 0 0 nmos_lvt l=20n nfin=2
virail IRINGR 0 dc {iring}

Cw_IBCP IBCP 0 {cwire}
Cw_PFLOOR PFLOOR 0 {cwire}
Cw_PCEIL PCEIL 0 {cwire}
Cw_NCEIL NCEIL 0 {cwire}
Cw_IRING IRING 0 {cwire}
Cw_VREG VREG 0 {cwire}
Cw_IBCPR IBCPR 0 {cwire}
Cw_PFLOORR PFLOORR 0 {cwire}
Cw_PCEILR PCEILR 0 {cwire}
Cw_NCEILR NCEILR 0 {cwire}
Cw_IRINGR IRINGR 0 {cwire}

.options abstol=1e-10 vntol=1e-5 rshunt=1e10

* Each run tones one input alone. i(viring) is the current into the ring, and i(virail) the
* copy's. The noise at VREG comes last. Its input source needs an AC value for the input-referred
* figure, which we don't use.
.control
op
let ring_a = i(viring)
let rail_v = v(vreg)
echo "ac_ring_a = $&ring_a"
echo "ac_rail_v = $&rail_v"
set inputs = ( acvdd accm aciring acrail )
foreach input $inputs
  alterparam acvdd=0
  alterparam accm=0
  alterparam aciring=0
  alterparam acrail=0
  alterparam $input=1
  reset
  ac dec 10 5k 1g
  wrdata $input real(i(viring)) imag(i(viring)) real(v(vreg)) imag(v(vreg)) real(i(virail)) imag(i(virail))
  destroy all
end
alterparam acrail=0
alterparam acvdd=1
reset
noise v(vreg) vsup dec 10 5k 200meg
setplot previous
wrdata railnoise onoise_spectrum
.endc

.end
