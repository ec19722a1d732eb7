* Dahtex floor settling: bias, ring reference and V2I from EN's rise with SETTLE high for the BIAS state

* The sequencer's BIAS state is 1024 REF cycles at 250 MHz, with EN and SETTLE raised
* together. With final=1, EN is high and SETTLE low from the start, for the final current,
* and bypass=1 holds SETTLE high from the start. refmean=1 takes the ring reference's
* averaged view, which needs no clock. refrun=1 runs REF, and refrun=0 holds it at reflevel.
.param enable_at=10n
.param bias_state=4.096u
.param settled_run=0.2u
* With 20 ps edges the REF-held run at ff stopped on a too-small time step at EN just after
* its rise, once the floor's bypass had its PMOS, so EN and SETTLE rise in 100 ps.
.param edge=100p
.param final=0 bypass=0 refmean=1
.param fref=250e6 refrun=0 reflevel=0
.csparam settle_stop={enable_at + bias_state + settled_run}

* IRING is held at the running ring's mean voltage (0.39 V at tt and ss)
vdd VDD 0 {vdd}
ven ENSOURCE 0 pwl(0 {final*vdd} {enable_at} {final*vdd} {enable_at + edge} {vdd})
vsettle SETTLESOURCE 0 pwl(0 {bypass*vdd} {enable_at} {bypass*vdd} {enable_at + edge} {vdd*max(1 - final, bypass)}
+ {enable_at + bias_state} {vdd*max(1 - final, bypass)} {enable_at + bias_state + edge} {bypass*vdd})
vcp VCP 0 {vdd/2}
vcn VCN 0 {vdd/2}
viring IRING 0 0.39

* the sequencer's outputs through 1 kOhm
Ren ENSOURCE EN 1k
Rsettle SETTLESOURCE SETTLE 1k

* REF through two inverters on its own supply
vrefsupply VDDREF 0 {vdd}
vrefsource REFSOURCE 0 pulse({vdd*(1 - refrun)*reflevel} {vdd*(refrun + (1 - refrun)*reflevel)} 1n 20p 20p {0.5/fref - 20p} {1/fref})
Ndrive1p REFMID REFSOURCE VDDREF VDDREF pmos_lvt l=20n nfin=4
Ndrive1n REFMID REFSOURCE 0 0 nmos_lvt l=20n nfin=4
Ndrive2p REF REFMID VDDREF VDDREF pmos_lvt l=20n nfin=4
Ndrive2n REF REFMID 0 0 nmos_lvt l=20n nfin=4

xbias EN IBCP PCEIL NCEIL VDD 0 dahtex_bias
xldo EN SETTLE NCEIL VREG VREG VDD 0 dahtex_ldo
.if (refmean == 1)
xringref REF EN SETTLE PCEIL PFLOOR VREG 0 dahtex_ringref_mean
.else
xringref REF EN SETTLE PCEIL PFLOOR VREG 0 dahtex_ringref
.endif
xv2i VCP VCN IRING PFLOOR SETTLE VREG 0 dahtex_v2i
Npump IBCP IBCP 0 0 nmos_lvt l=20n nfin=2

Cw_REFMID REFMID 0 {cwire}
Cw_REF REF 0 {cwire}
Cw_IBCP IBCP 0 {cwire}
Cw_PFLOOR PFLOOR 0 {cwire}
Cw_PCEIL PCEIL 0 {cwire}
Cw_NCEIL NCEIL 0 {cwire}
Cw_IRING IRING 0 {cwire}
Cw_VREG VREG 0 {cwire}

* With the harness's tolerances the transient stopped on "timestep too small" at the bias's
* enable node just after EN rose (tt and ff), and trap rang by 0.2% on the ring current while
* SETTLE was high. Gear with a tighter reltol and 1 ns steps passed at every corner. The
* operating point with EN low and REF held went to NaN at tt from its first plain iteration,
* so it starts from gmin stepping. With the ring's current domain doubled, that operating point
* failed at ss-cold in both gmin and source stepping until EN and SETTLE were given their
* sources' starting levels as a nodeset.
.options method=gear rshunt=1e9 reltol=1e-5 noopiter
.nodeset v(EN)={final*vdd} v(SETTLE)={bypass*vdd}

.control
tran 10p $&settle_stop 0 1n
wrdata settle.txt v(en) v(settle) v(pfloor) i(viring)
.endc

.end
