* Dahtex ring supply regulator: operating point, loop gain and rejection from VDD

.param vdiff=0.25 iring=0.36
.param toneac=0 lbreak=1 cinject=1

* VDD through the package and grid, 0.5 Ohm and 1 nH, to an ideal source
vsupply VDDSOURCE 0 dc {vdd} ac {toneac}
Rsupply VDDSOURCE VDDMID 0.5
Lsupply VDDMID VDD 1n

ven EN 0 {vdd}
vsettle SETTLE 0 0
vcp VCP 0 {vdd/2 + vdiff/2}
vcn VCN 0 {vdd/2 - vdiff/2}

* IRING held at the running ring's level
viring IRING 0 {iring}

* For the loop gain the loop is broken at the sense pin. The inductor carries the rail's DC
* level to SENSE, and the test source drives SENSE through the capacitor, so the operating point
* is the closed loop's own. For the rejection the inductor is made a short and the capacitor an
* open, which closes the loop again.
vregulator VDD LDOVDD 0
xldo EN SETTLE NCEIL SENSE VREG LDOVDD 0 dahtex_ldo
vload VREG RAIL 0
Lbreak RAIL SENSE {lbreak}
Cinject SENSE INJECT {cinject}
vinject INJECT 0 dc 0 ac {1 - toneac}

xbias EN IBCP PCEIL NCEIL VDD 0 dahtex_bias
xringref 0 EN 0 PCEIL PFLOOR RAIL 0 dahtex_ringref_mean
xv2i VCP VCN IRING PFLOOR 0 RAIL 0 dahtex_v2i
Npump IBCP IBCP 0 0 nmos_lvt l=20n nfin=2

Cw_IBCP IBCP 0 {cwire}
Cw_PFLOOR PFLOOR 0 {cwire}
Cw_PCEIL PCEIL 0 {cwire}
Cw_NCEIL NCEIL 0 {cwire}
Cw_IRING IRING 0 {cwire}
Cw_RAIL RAIL 0 {cwire}
Cw_SENSE SENSE 0 {cwire}

.options abstol=1e-10 vntol=1e-5 rshunt=1e10

* The regulator's own current is what its supply pin draws beyond the rail's load.
.control
op
let ring_a = i(viring)
let load_a = i(vload)
let quiescent_a = i(vregulator) - i(vload)
let rail_v = v(rail)
let vdd_v = v(vdd)
echo "ring_a = $&ring_a"
echo "load_a = $&load_a"
echo "quiescent_a = $&quiescent_a"
echo "rail_v = $&rail_v"
echo "vdd_v = $&vdd_v"
ac dec 20 100k 1g
wrdata loop real(v(rail)) imag(v(rail)) real(v(sense)) imag(v(sense))
destroy all
alterparam toneac=1
alterparam lbreak=1e-15
alterparam cinject=1e-21
reset
ac dec 20 100k 1g
wrdata rejection real(v(vdd)) imag(v(vdd)) real(v(rail)) imag(v(rail))
.endc

.end
