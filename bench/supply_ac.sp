* Dahtex supply paths: small-signal transfer from each block's supply to the ring's current, IRING held

.param vdiff=0 iring=0.36
.param acbias=0 acref=0 acv2i=0 accm=0 aciring=0

* one supply a block, each able to carry the tone
vbias VDDB 0 dc {vdd} ac {acbias}
vref VDDR 0 dc {vdd} ac {acref}
vv2i VDDV 0 dc {vdd} ac {acv2i}
ven EN 0 {vdd}
vcp VCP 0 dc {vdd/2 + vdiff/2} ac {accm}
vcn VCN 0 dc {vdd/2 - vdiff/2} ac {accm}

* IRING held at the running ring's level
viring IRING 0 dc {iring} ac {aciring}

xbias EN IBCP PCEIL NCEIL VDDB 0 dahtex_bias
xringref 0 EN 0 PCEIL PFLOOR VDDR 0 dahtex_ringref_mean
xv2i VCP VCN IRING PFLOOR 0 VDDV 0 dahtex_v2i
Npump IBCP IBCP 0 0 nmos_lvt l=20n nfin=2

Cw_IBCP IBCP 0 {cwire}
Cw_PFLOOR PFLOOR 0 {cwire}
Cw_PCEIL PCEIL 0 {cwire}
Cw_NCEIL NCEIL 0 {cwire}
Cw_IRING IRING 0 {cwire}

.options abstol=1e-10 vntol=1e-5 rshunt=1e10

* Each run tones one input alone. i(viring) is the current into the ring.
.control
op
let ring_a = i(viring)
echo "ac_ring_a = $&ring_a"
set inputs = ( acbias acref acv2i accm aciring )
foreach input $inputs
  alterparam acbias=0
  alterparam acref=0
  alterparam acv2i=0
  alterparam accm=0
  alterparam aciring=0
  alterparam $input=1
  reset
  ac dec 10 100k 1g
  wrdata $input real(i(viring)) imag(i(viring))
  destroy all
end
.endc

.end
