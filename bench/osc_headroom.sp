* Dahtex oscillator headroom: saturation margins of the floor and the V2I at the top control
.param vdiff=0.25 iring=0.45

* IRING is held at the running ring's level
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vcp VCP 0 {vdd/2 + vdiff/2}
vcn VCN 0 {vdd/2 - vdiff/2}
viring IRING 0 {iring}

xbias EN IBCP PCEIL NCEIL VDD 0 dahtex_bias
xldo EN 0 NCEIL VREG VREG VDD 0 dahtex_ldo
xringref 0 EN 0 PCEIL PFLOOR VREG 0 dahtex_ringref_mean
xv2i VCP VCN IRING PFLOOR 0 VREG 0 dahtex_v2i
Npump IBCP IBCP 0 0 nmos_lvt l=20n nfin=2

Cw_IBCP IBCP 0 {cwire}
Cw_PFLOOR PFLOOR 0 {cwire}
Cw_PCEIL PCEIL 0 {cwire}
Cw_NCEIL NCEIL 0 {cwire}
Cw_IRING IRING 0 {cwire}
Cw_VREG VREG 0 {cwire}

.options abstol=1e-10 vntol=1e-5 rshunt=1e10

* Each margin is |Vds| less BSIM-CMG's vdssat, in mV. The floor's upper device and the VCN
* side's tail run in triode by design at the top control, so they are not judged. bench/osc.py
* adds a margin and a current for every device of the ring reference and the V2I after these.
.control
op
let ring_a = i(viring)
echo headroom_ring_a = $&ring_a
let floor_mv = 1000 * (abs(v(xv2i.floormid) - v(iring)) - abs(@n.xv2i.nfloor2[vdssat]))
echo headroom_floor_mv = $&floor_mv
let mirout_mv = 1000 * (abs(v(vreg) - v(iring)) - abs(@n.xv2i.nmirout[vdssat]))
echo headroom_mirout_mv = $&mirout_mv
let gm_mv = 1000 * (abs(v(xv2i.mirror) - v(xv2i.srcp)) - abs(@n.xv2i.ngmp[vdssat]))
echo headroom_gm_mv = $&gm_mv
let tail_mv = 1000 * (abs(v(xv2i.srcp)) - abs(@n.xv2i.ntailp[vdssat]))
echo headroom_tail_mv = $&tail_mv
.endc

.end
