* Dahtex bias testbench
vdd VDD 0 {vdd}

* start-up from an enable edge, SETTLE raised with EN as in the sequencer's BIAS state
ven EN 0 pwl(0 0 10n 0 10.02n {vdd})
vbcp IBCP 0 0.35
x1 EN IBCP PCEIL NCEIL VDD 0 dahtex_bias

* always on, for the pump pin sweep
ven2 EN2 0 {vdd}
vbcp2 IBCP2 0 0.35
x2 EN2 IBCP2 PCEIL2 NCEIL2 VDD 0 dahtex_bias

Cw_PCEIL PCEIL 0 {cwire}
Cw_NCEIL NCEIL 0 {cwire}
Cw_PCEIL2 PCEIL2 0 {cwire}
Cw_NCEIL2 NCEIL2 0 {cwire}
* With EN low the stack nodes float on leakage alone, and at ff (-40 C) the operating
* point goes to NaN. A 1 GOhm shunt on every node holds them and costs under 1 nA.
.options method=trap rshunt=1e9

.control
tran 10p 200n
meas tran ibcp_off find i(vbcp) at=9n
meas tran ibcp_on find i(vbcp) at=190n
meas tran pceil_v find v(pceil) at=190n
meas tran nceil_v find v(nceil) at=190n
meas tran kick_v find v(x1.kick) at=190n
let ibcp_off_ua = ibcp_off * 1e6
let ibcp_on_ua = ibcp_on * 1e6
echo "ibcp_off_ua = $&ibcp_off_ua"
echo "ibcp_on_ua = $&ibcp_on_ua"

dc vbcp2 0.2 0.5 0.15
let ibcp_02_ua = i(vbcp2)[0] * 1e6
let ibcp_035_ua = i(vbcp2)[1] * 1e6
let ibcp_05_ua = i(vbcp2)[2] * 1e6
echo "ibcp_02_ua = $&ibcp_02_ua"
echo "ibcp_035_ua = $&ibcp_035_ua"
echo "ibcp_05_ua = $&ibcp_05_ua"
.endc
.end
