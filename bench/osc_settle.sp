* Dahtex floor settling: bias, ring reference and V2I from EN's rise with SETTLE high for the BIAS state

* The sequencer's BIAS state is 1024 REF cycles at 250 MHz, with EN and SETTLE raised
* together. With final=1, EN is high and SETTLE low from the start, for the final current.
.param enable_at=10n
.param bias_state=4.096u
.param settled_run=0.2u
.param edge=20p
.param final=0
.csparam settle_stop={enable_at + bias_state + settled_run}

* IRING is held at the running ring's mean voltage (0.39 V at tt and ss)
vdd VDD 0 {vdd}
ven EN 0 pwl(0 {final*vdd} {enable_at} {final*vdd} {enable_at + edge} {vdd})
vsettle SETTLE 0 pwl(0 0 {enable_at} 0 {enable_at + edge} {vdd*(1 - final)}
+ {enable_at + bias_state} {vdd*(1 - final)} {enable_at + bias_state + edge} 0)
vcp VCP 0 {vdd/2}
vcn VCN 0 {vdd/2}
viring IRING 0 0.39

xbias EN IBCP PCEIL NCEIL VDD 0 dahtex_bias
* The ring reference's averaged view, because its switched view did not yet run here past
* REF's first edges (timestep too small at steps above 5 ps).
xringref 0 EN SETTLE PCEIL PFLOOR VDD 0 dahtex_ringref_mean
xv2i VCP VCN IRING PFLOOR PCEIL NCEIL VDD 0 dahtex_v2i
Npump IBCP IBCP 0 0 nmos_lvt l=20n nfin=2

Cw_IBCP IBCP 0 {cwire}
Cw_PFLOOR PFLOOR 0 {cwire}
Cw_PCEIL PCEIL 0 {cwire}
Cw_NCEIL NCEIL 0 {cwire}
Cw_IRING IRING 0 {cwire}

* With the harness's tolerances the transient stopped on "timestep too small" at the bias's
* enable node just after EN rose (tt and ff), and trap rang by 0.2% on the ring current while
* SETTLE was high. Gear with a tighter reltol and 1 ns steps passed at every corner.
.options method=gear rshunt=1e9 reltol=1e-5

.control
tran 10p $&settle_stop 0 1n
wrdata settle.txt v(en) v(settle) v(pfloor) i(viring)
.endc

.end
